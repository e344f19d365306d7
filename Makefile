CORNER ?= tt
MODE ?= fine
RUN ?= build/signoff/peptrack
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT := build/layout

.PHONY: sim psr noc fa unit signoff pending test gds layout plots model spectra seeds clean

# the benches simulate the drawn core, which signoff extracts from the GDS
sim: $(LAYOUT)/peptrack_core.gds
	signoff sim signoff/peptrack.toml sfdr_$(MODE) --corner $(CORNER)

psr: $(LAYOUT)/peptrack_core.gds
	signoff sim signoff/peptrack.toml psr_$(MODE) --corner $(CORNER)

noc: $(LAYOUT)/peptrack_core.gds
	signoff sim signoff/peptrack.toml noc --corner $(CORNER)

BENCH ?= track
fa: $(LAYOUT)/peptrack_core.gds
	signoff sim signoff/peptrack_fa.toml $(BENCH) --corner $(CORNER) --out build/signoff/fa_$(BENCH)_$(CORNER)

$(LAYOUT)/peptrack_core.gds: layout/peptrack_core.py
	$(MAKE) gds

unit:
	python3 -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

# the kit's PCell library writes fixed file names into the temporary folder, so
# layout builds that run side by side (the faults' copies) each get their own
gds:
	mkdir -p $(LAYOUT)/tmp
	TMPDIR=$(abspath $(LAYOUT)/tmp) KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/peptrack_core.py

# the kit's LVS exits 0 on a mismatch, so its verdict is read from the log
layout: gds
	python3 $(KLAYOUT_KIT)/tech/drc/run_drc.py --path=$(LAYOUT)/peptrack_core.gds --topcell=peptrack_core \
	  --mp=1 --density_thr=1 --no_density --run_dir=$(LAYOUT)/drc > $(LAYOUT)/drc.log 2>&1 \
	  || { grep -E "Violated|ERROR" $(LAYOUT)/drc.log; exit 1; }
	grep "DRC Check Passed" $(LAYOUT)/drc.log
	python3 layout/lvs_netlist.py cells/peptrack_core.spice $(LAYOUT)/peptrack_core.cdl
	python3 $(KLAYOUT_KIT)/tech/lvs/run_lvs.py --layout=$(LAYOUT)/peptrack_core.gds --netlist=$(LAYOUT)/peptrack_core.cdl \
	  --topcell=peptrack_core --run_dir=$(LAYOUT)/lvs --run_mode=deep > $(LAYOUT)/lvs.log 2>&1
	grep "Netlists match" $(LAYOUT)/lvs.log || { grep -E "ERROR" $(LAYOUT)/lvs.log; exit 1; }
	signoff extract signoff/peptrack_core.toml peptrack_core
	python3 layout/capacitance.py build/extracted/peptrack_core.spice
	python3 layout/rules.py $(LAYOUT)/peptrack_core.gds

# fits the model at one corner and runs it against the transistors
model: layout
	signoff sim signoff/peptrack.toml model --corner $(CORNER) --out build/signoff/model_$(CORNER)

MODEL_FITS := $(foreach corner,tt ss ff,build/signoff/model_$(corner)/spec/model/$(corner))

spectra:
	$(MAKE) model CORNER=tt
	$(MAKE) model CORNER=ss
	$(MAKE) model CORNER=ff
	python3 model/spectra.py $(MODEL_FITS)

# the agreement record at ss with kT/C noise over ten seeds
seeds:
	$(MAKE) model CORNER=ss
	python3 model/spectra.py --seeds 10 build/signoff/model_ss/spec/model/ss

plots: gds
	python3 doc/plots.py $(RUN)

clean:
	rm -rf build
