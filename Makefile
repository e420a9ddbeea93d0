CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
CONFIG := signoff/saptca.toml
PYTHON ?= python3

# process corner to the configuration's corner with the same resistors and capacitors
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot

.PHONY: sim noise check test signoff condition layout drc lvs pex model-check tempsweep clean

condition:
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "CORNER=$(CORNER) is not a corner; use tt, ss or ff" >&2; exit 2;; esac
	@$(PYTHON) tools/condition.py vdd "$(VDD)" && $(PYTHON) tools/condition.py temp "$(TEMP)"

sim: condition
	signoff sim $(CONFIG) transfer --corner $(corner_$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0

noise: condition
	@echo "output noise from .noise, an estimate: ngspice has no periodic noise analysis"
	signoff sim $(CONFIG) noise --corner $(corner_$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP)

test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

layout drc lvs pex model-check tempsweep:
	@echo "make $@: the core's layout and the real-number model are not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
