PYTHON ?= python3
CHIP ?= default
export PDK = ihp-sg13g2

.PHONY: all test signoff clean

all:
	$(PYTHON) -m scadiv build configs/$(CHIP).toml

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/divider.toml

clean:
	rm -rf build
