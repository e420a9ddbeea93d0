CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
CONFIG := signoff/saptca.toml
PYTHON ?= python3

# process corner to the configuration's corner with the same resistors and capacitors
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot

.PHONY: sim noise check test signoff condition layout drc lvs pex png model-check tempsweep clean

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

signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# layout of the core: two leaves, then the core that places and joins them
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := build/gds/saptca_ota.gds build/gds/saptca_cmfb.gds build/gds/saptca_core.gds

layout: $(GDS)

build/gds/saptca_core.gds: build/gds/saptca_ota.gds build/gds/saptca_cmfb.gds layout/saptca_core.tcl

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds build/logs
	$(MAGIC) $< > build/logs/$*.magic.log 2>&1 || { tail -20 build/logs/$*.magic.log; exit 1; }
	@test -s $@ || { echo "make: $< wrote no $@" >&2; exit 1; }

drc lvs: layout
	signoff run signoff/saptca_core.toml --only $@
	@echo "reports: build/signoff/saptca_core/"

# the transfer with the flat extracted core against the two extracted leaves; a
# difference above 0.05 points means a join that the leaves' extractions miss
pex: layout
	signoff run signoff/saptca_core.toml --only pex
	signoff extract signoff/saptca_core.toml saptca_core
	@echo "extracted core: build/extracted/saptca_core.spice"
	@for corner in tt ff_hot; do \
	  for config in signoff/saptca.toml signoff/saptca_flat.toml; do \
	    signoff sim $$config transfer --corner $$corner --samples 0 > build/logs/pex_$$corner.log 2>&1; \
	    figure=$$(grep -o 'error_signed_pct=[-0-9.e]*' build/logs/pex_$$corner.log) || { cat build/logs/pex_$$corner.log; exit 1; }; \
	    echo "$$config $$corner: $$figure"; \
	  done; \
	done

# the committed picture of the core in doc/
png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/saptca_core.gds doc/saptca_core.png

# the model against the transistors at a configuration corner, as it stands unless VDD or
# TEMP is given on the command line
MODEL_AT := $(if $(filter command line,$(origin VDD)),--at vdd=$(VDD)) $(if $(filter command line,$(origin TEMP)),--at temp=$(TEMP))

model-check: condition layout
	@mkdir -p build/logs
	@signoff sim $(CONFIG) model --corner $(corner_$(CORNER)) $(MODEL_AT) --samples 0 > build/logs/model_$(CORNER).log 2>&1; \
	status=$$?; \
	for name in model_error_pct transistor_error_pct agreement_pp; do \
	  figure=$$(grep -o "$$name=[-0-9.e+]*" build/logs/model_$(CORNER).log | tail -1); \
	  test -n "$$figure" || { cat build/logs/model_$(CORNER).log; echo "make model-check: no $$name" >&2; exit 1; }; \
	  echo "$(corner_$(CORNER)) $$figure"; \
	done; \
	grep "^row model_agreement" build/logs/model_$(CORNER).log; \
	exit $$status

tempsweep: layout
	$(PYTHON) tools/tempsweep.py doc/tempsweep.csv

clean:
	rm -rf build
