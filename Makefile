CORNER ?= tt
MODE ?= fine
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim psr noc unit signoff pending test layout model spectra clean

sim:
	signoff sim signoff/peptrack.toml sfdr_$(MODE) --corner $(CORNER)

psr:
	signoff sim signoff/peptrack.toml psr_$(MODE) --corner $(CORNER)

noc:
	signoff sim signoff/peptrack.toml noc --corner $(CORNER)

unit:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

layout model spectra:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
