PYTHON ?= python3
CHIP ?= default
JOBS ?= 2
CORNER ?= fast_hot
FIRST_SEED ?= 1
SAMPLES ?= 40
VIEW ?= schematic
export PDK = ihp-sg13g2

# the targets that read the chip depend on its built files, so that after make all they don't build it again
BUILT := build/$(CHIP)/core.gds
SOURCES := $(shell find scadiv -type f -not -name '*.pyc') configs/$(CHIP).toml

.PHONY: all size test signoff mc-proof mc extract op-loop crossings check-geometry picture clean

all: size
	$(PYTHON) -m scadiv build configs/$(CHIP).toml

$(BUILT): $(SOURCES)
	$(MAKE) all

size:
	$(PYTHON) -m scadiv size configs/$(CHIP).toml

test:
	$(PYTHON) -m pytest -q

signoff: $(BUILT)
	signoff run signoff/divider.toml

mc-proof: $(BUILT)
	$(PYTHON) -m scadiv mc configs/$(CHIP).toml --corner typical --corner fast_hot --first-seed 1 --samples 40 \
		--jobs $(JOBS) --proof

extract: $(BUILT)
	signoff extract signoff/divider.toml mirror --out build/signoff/extract --to build/extracted

ifeq ($(VIEW),extracted)
mc: extract
	$(PYTHON) -m scadiv mc configs/$(CHIP).toml --netlist build/extracted/mirror.spice --corner $(CORNER) \
		--first-seed $(FIRST_SEED) --samples $(SAMPLES) --jobs $(JOBS)
else
mc: $(BUILT)
	$(PYTHON) -m scadiv mc configs/$(CHIP).toml --corner $(CORNER) --first-seed $(FIRST_SEED) --samples $(SAMPLES) \
		--jobs $(JOBS)
endif

op-loop: extract
	$(PYTHON) -m scadiv mc configs/$(CHIP).toml --netlist build/extracted/mirror.spice --corner fast_hot \
		--rndseed 20261221 --samples 300

crossings: $(BUILT)
	$(PYTHON) -m scadiv.crossings build/$(CHIP)/core.spice

check-geometry: $(BUILT)
	$(PYTHON) -m scadiv.geometry build/$(CHIP)/mirror.gds build/$(CHIP)/floorplan.json build/$(CHIP)/sizing.json \
		--feed build/$(CHIP)/divider.gds

# the picture of the divider in doc/divider.rst
picture: $(BUILT)
	$(PYTHON) -m scadiv.picture build/$(CHIP)/divider.gds doc/divider.png

clean:
	rm -rf build
