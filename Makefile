CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
CONFIG := signoff/saptca.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)

# process corner to the configuration's corner with the same resistors and capacitors
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot

.PHONY: FORCE sim noise check test signoff condition layout drc lvs pex png flow logic seq-spice plots plot-noise plot-loop plot-temperature matplotlib model-check tempsweep clean

condition:
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "CORNER=$(CORNER) is not a corner; use tt, ss or ff" >&2; exit 2;; esac
	@$(PYTHON) tools/condition.py vdd "$(VDD)" && $(PYTHON) tools/condition.py temp "$(TEMP)"

sim: condition layout
	signoff sim $(CONFIG) transfer --corner $(corner_$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0

noise: condition layout
	@echo "output noise from .noise, an estimate: ngspice has no periodic noise analysis"
	signoff sim $(CONFIG) noise --corner $(corner_$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP)

# the plot scripts' tests draw with matplotlib
test: matplotlib
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each with its own log, because the channel's and
# the leaves' runs would otherwise leave most cores idle; the logs are printed in order
signoff: layout seq-spice
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/signoff_$$name.log; \
	  test "$$(cat build/logs/signoff_$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# layout: every leaf, the core that joins the OTA and the CMFB, and the channel that places
# the core and the other leaves
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := saptca_ota saptca_cmfb saptca_bias saptca_switches saptca_icmfb saptca_caps saptca_loads
GDS := $(LEAVES:%=build/gds/%.gds) build/gds/saptca_core.gds build/gds/saptca_channel.gds
ANALOG := saptca_bias saptca_switches saptca_icmfb saptca_caps saptca_loads saptca_core saptca_channel

layout: $(GDS)

build/gds/saptca_core.gds: build/gds/saptca_ota.gds build/gds/saptca_cmfb.gds
build/gds/saptca_channel.gds: build/gds/saptca_core.gds $(LEAVES:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/fets.tcl
	@mkdir -p build/gds build/logs
	$(MAGIC) $< > build/logs/$*.magic.log 2>&1 || { tail -20 build/logs/$*.magic.log; exit 1; }
	@test -s $@ || { echo "make: $< wrote no $@" >&2; exit 1; }

drc lvs: layout
	@for config in $(ANALOG); do signoff run signoff/$$config.toml --only $@ || exit 1; done
	@echo "reports: $(ANALOG:%=build/signoff/%/)"

# the transfer with the whole channel extracted flat against the leaves extracted one by
# one; a difference above 0.05 points means a join that the leaves' extractions miss
pex: layout
	signoff run signoff/saptca_channel.toml --only pex
	signoff extract signoff/saptca_channel.toml saptca_channel
	@echo "extracted channel: build/extracted/saptca_channel.spice"
	@mkdir -p build/logs
	@for corner in tt ff_hot; do \
	  for config in saptca saptca_channel; do \
	    signoff sim signoff/$$config.toml transfer --corner $$corner --samples 0 > build/logs/pex_$${config}_$$corner.log 2>&1; \
	    grep -o 'error_signed_pct=[-0-9.e]*' build/logs/pex_$${config}_$$corner.log > build/logs/pex_$${config}_$$corner.figure \
	      || { cat build/logs/pex_$${config}_$$corner.log; exit 1; }; \
	  done; \
	  $(PYTHON) tools/pex_compare.py $$corner build/logs/pex_saptca_$$corner.figure build/logs/pex_saptca_channel_$$corner.figure || exit 1; \
	done

# the sequencer as kit cells, for the power-up bench: the flow's routed netlist, which is
# what would be taped out, or with SEQ_NETLIST=build/seq/saptca_seq.v the plain synthesis below
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
FLOW_NETLIST := build/flow/results/sky130hd/saptca_seq/base/6_final.v
SEQ_NETLIST ?= $(FLOW_NETLIST)
SEQ_PORTS := ph1 ph2 rst_n rst xfer preset ready

seq-spice: build/seq/saptca_seq.spice

build/seq/saptca_seq.spice: $(SEQ_NETLIST) build/seq/netlist.source tools/netlist_spice.py
	@mkdir -p build/seq
	$(PYTHON) tools/netlist_spice.py $(SEQ_NETLIST) $(HD)/spice/sky130_fd_sc_hd.spice $@ $(SEQ_PORTS)

# names the netlist behind build/seq/saptca_seq.spice, rewritten only when SEQ_NETLIST
# changes, so that a switch between the two netlists types the spice out again
build/seq/netlist.source: FORCE
	@mkdir -p build/seq
	@echo "$(SEQ_NETLIST)" | cmp -s - $@ || echo "$(SEQ_NETLIST)" > $@

FORCE:

$(FLOW_NETLIST): rtl/saptca_seq.sv $(wildcard flow/*)
	tools/flow.sh

# the low-power cells are kept out, since some carry a second supply (KAPWR, VPWRIN)
build/seq/saptca_seq.v: rtl/saptca_seq.sv
	@mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -p "read_slang $<; synth -top saptca_seq; \
	  dfflibmap -liberty $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
	  abc -liberty $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib -dont_use *lpflow*; opt_clean; \
	  write_verilog -noattr $@"

# datasheet plots from recorded runs: signoff sim signoff/saptca.toml noise --corner ff_hot,
# ... loop --corner tt, and a whole signoff run for the corners' transfer errors
NOISE_RUN ?= build/signoff/saptca.sim.noise/spec/noise/ff_hot_temp_125
LOOP_RUN ?= build/signoff/saptca.sim.loop/spec/loop/tt
TEMPSWEEP ?= doc/tempsweep.csv
TRANSFER_VALUES ?= build/signoff/saptca/spec/values.csv

plots: plot-noise plot-loop plot-temperature

plot-noise: matplotlib
	$(PYTHON) tools/plots.py noise $(NOISE_RUN) doc/output_noise.png

plot-loop: matplotlib
	$(PYTHON) tools/plots.py loop $(LOOP_RUN) doc/loop_gain.png

plot-temperature: matplotlib
	$(PYTHON) tools/plots.py temperature $(TEMPSWEEP) $(TRANSFER_VALUES) doc/transfer_temperature.png

matplotlib:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

# the committed pictures of the core and the channel in doc/
png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/saptca_core.gds doc/saptca_core.png
	$(PYTHON_EXE) tools/layout_png.py build/gds/saptca_channel.gds doc/saptca_channel.png

# the sequencer's place and route on sky130hd, which leaves its gate netlist of kit cells

flow:
	tools/flow.sh
	@echo "gate netlist: $(FLOW_NETLIST)"

# the sequencer's Verilator testbench around the model, then its Icarus reset test
logic:
	tools/logic_bench.sh
	tools/reset_test.sh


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
	$(PYTHON) tools/tempsweep.py doc/tempsweep.csv $(JOBS)

clean:
	rm -rf build
