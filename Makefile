PYTHON ?= python3
CHIP ?= default
JOBS ?= 2
export PDK = ihp-sg13g2

.PHONY: all size test signoff mc-proof clean

all: size
	$(PYTHON) -m scadiv build configs/$(CHIP).toml

size:
	$(PYTHON) -m scadiv size configs/$(CHIP).toml

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/divider.toml

mc-proof: all
	$(PYTHON) -m scadiv mc configs/$(CHIP).toml --corner typical --corner fast_hot --first-seed 1 --samples 40 \
		--jobs $(JOBS) --proof

clean:
	rm -rf build
