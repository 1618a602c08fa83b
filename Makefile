# kradc build and runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kradc.toml
COSIM := build/cosim/kradc_cal_cosim.so
RTL := rtl/kradc_cal_cosim.v rtl/kradc_cal.sv

.PHONY: all cosim typ corners mc bridge10ps stages layout test check clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after its first .v argument
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen kradc_cal_cosim.v kradc_cal.sv > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM)

typ: cosim
	$(SIGNOFF) sim $(CONFIG) adc --corner tt --samples 0

corners: cosim
	for corner in tt ss_cold ss_hot ff_cold; do $(SIGNOFF) sim $(CONFIG) adc --corner $$corner --samples 0 || exit 1; done

mc: cosim
	$(SIGNOFF) sim $(CONFIG) adc --corner tt --samples 3

bridge10ps: cosim
	$(SIGNOFF) sim $(CONFIG) adc --corner tt --samples 0 --at tbridge=10p

# one adc run with the stage codes and residues decoded, for example make stages CORNER=ss_cold
CORNER ?= tt
stages: cosim
	$(SIGNOFF) sim $(CONFIG) adc --corner $(CORNER) --samples 0 --out build/stages/$(CORNER)
	$(PYTHON) model/stages.py build/stages/$(CORNER)/spec/adc/$(CORNER)

# the block benches at the crossed corners, about two hours on two cores and not run by CI
.PHONY: crossed
crossed: layout
	$(PYTHON) benches/crossed.py

# the stage-1 MDAC core, drawn with the kit's PCells
PYTHON_EXE ?= python3
layout: build/gds/kradc_mdac1_core.gds

build/gds/kradc_mdac1_core.gds: layout/kradc_mdac1_core.py
	$(PYTHON_EXE) layout/kradc_mdac1_core.py $@

# the committed picture of the core, redrawn from the GDS
.PHONY: layout-png
layout-png: build/gds/kradc_mdac1_core.gds
	$(PYTHON_EXE) doc/mdac1_core_layout.py $< doc/mdac1_core_layout.png

test: cosim
	$(PYTHON) -m pytest -q tests

check: cosim
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
