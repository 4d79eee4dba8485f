PYTHON ?= python3
CHIP ?= default
JOBS ?= 2
export PDK = ihp-sg13g2

.PHONY: all size test signoff mc-proof check-geometry clean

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

check-geometry: all
	$(PYTHON) -m scadiv.geometry build/$(CHIP)/mirror.gds build/$(CHIP)/floorplan.json build/$(CHIP)/sizing.json

clean:
	rm -rf build
