# LIRA: reflective BPSK code modulator IP (IHP SG13G2). `make help` lists the targets.
# Each bench runs through `signoff sim` at one corner; `make test` is the project's test command.
PY ?= python3
CORNER ?= tt

.PHONY: help setup modulate testmode-plot model pn127 model-vs-circuit chip-rate datasheet ds-plots ds-sparam ds-compression ds-modulate ds-pn127 test unit seq opstate opstate-update layout layout-png sparam-rc signoff sweep-taper sweep-bias crossings pending clean

help:
	@echo "make setup        install the Python packages the tools and tests use (Debian packages)"
	@echo "make modulate     the main job: the modulate bench at CORNER (default tt) and its plot"
	@echo "make testmode-plot  test entry and the STEPs through the sequencer: the ron bench at tt and its plot, docs/ds_testmode.png"
	@echo "make model        the model against the transistors at CORNER (bench model: block runs, the model in Icarus, the whole circuit's .ac)"
	@echo "make pn127        the 127-chip PN spectrum on the model at tt (bench pn127) and its plot, docs/pn127.png"
	@echo "make model-vs-circuit  the model's compression curve and edge against p1db's and modulate's at tt and ss_hot, docs/model-vs-circuit.md"
	@echo "make chip-rate    modulate at 100 to 200 Mchip/s at every corner (25 runs, -j 2), docs/chip-rate.md: the highest rate with every chip right"
	@echo "make datasheet    docs/datasheet.md from docs/datasheet.in.md and a signoff run (DS_RUN, default build/signoff/lira; DS_LABEL, DS_COMMIT), its curves drawn from that run"
	@echo "make ds-plots     each datasheet curve from a run of its own: ds-sparam, ds-compression, ds-modulate, ds-pn127 (docs/ds_*.png)"
	@echo "make test         unit tests, the drawn stack (make layout), the sequencer's netlist (make seq), the nodesets (make opstate), then signoff run on each configuration"
	@echo "make seq          the sequencer's gate netlist: the flow's synthesis of rtl/lira_seq.sv (ORFS), as SPICE for ip/lira.spice (build/seq/)"
	@echo "make opstate      the core's DC state at tt as nodesets (the core's, side A's for blk_drv, the top cell lira's with its sequencer after reset; needs make seq), and the stress node list (build/opstate/)"
	@echo "make opstate-update  the same, copied to benches/ (after a change in ip/ or the sequencer)"
	@echo "make layout       the drawn stack from ip/lira_stack.spice's sizes: build/layout/lira_stack.gds"
	@echo "make layout-png   its picture, docs/lira_stack_layout.png"
	@echo "make sparam-rc    the whole circuit's sparam at tt and ss_hot on the stack extracted with resistance, docs/sparam-rc.md"
	@echo "make sweep-taper  the stack's taper sweep at every corner (P1dB, edge, stress against x), docs/taper.md"
	@echo "make sweep-bias   pad B's edge rate against droop, pulse, edge, chip errors and power, docs/bias-edge.md"
	@echo "make crossings    each block's bench at the crossings against its budgets, docs/crossings.md"
	@echo "make pending      print signoff/pending, the list of what is not met"

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-numpy python3-pytest python3-matplotlib

# The main job runs the circuit, prints its figures and plots the run whatever a row says (`make test`
# is the gate): a missed row is printed by signoff sim and does not stop the plot; a run that gave no
# data does. The plot takes a Python with NumPy and Matplotlib, found or installed by `make setup`.
PLOTPY = $(shell for p in python3 /usr/bin/python3; do $$p -c 'import numpy, matplotlib' 2>/dev/null && { echo $$p; break; }; done)
modulate: layout seq
	@py="$(PLOTPY)"; if [ -z "$$py" ]; then $(MAKE) setup && py=/usr/bin/python3; fi; \
	signoff sim signoff/lira.toml modulate --corner $(CORNER) || \
	  echo "make modulate: a row above is not met at $(CORNER) (make test is the gate); plotting the run"; \
	$$py tools/plot_modulate.py build/signoff/lira.sim.modulate/spec/modulate/$(CORNER) docs/modulate_$(CORNER).png

# Test entry and the STEPs through the sequencer (the ron bench at tt: the top cell lira in test mode,
# CHIP a 20 MHz clock) and its plot for the datasheet: the logic pins, lira_core's control pins and pads
# B, with the HIZ order that ron prints. A missed row is printed and does not stop the plot; a run that
# gave no data does.
TESTMODE = build/testmode
testmode-plot: layout seq
	@py="$(PLOTPY)"; if [ -z "$$py" ]; then $(MAKE) setup && py=/usr/bin/python3; fi; \
	signoff sim signoff/lira.toml ron --corner tt -j 1 --out $(TESTMODE) || \
	  echo "make testmode-plot: a row above is not met at tt (make test is the gate); plotting the run"; \
	$$py tools/plot_testmode.py $(TESTMODE)/spec/ron/tt docs/ds_testmode.png --vddl 1.2 --vdd 3.3

# The model bench at one corner: its block runs, the model in Icarus and the whole circuit's .ac; it prints
# the model's loss and phase beside the transistors' (a missed row is printed by signoff sim)
model: layout
	signoff sim signoff/lira.toml model --corner $(CORNER)

# The PN spectrum on the model alone (its parameters from block runs at tt): the bench prints aclr_db and
# the edges the model uses; a run that gave no spectrum stops the plot.
pn127: layout
	@py="$(PLOTPY)"; if [ -z "$$py" ]; then $(MAKE) setup && py=/usr/bin/python3; fi; \
	signoff sim signoff/lira.toml pn127 --corner tt && \
	$$py tools/plot_pn127.py build/signoff/lira.sim.pn127/spec/pn127/tt docs/pn127.png

# The model against the circuit (the issue's part 5): the model's compression curve and edge (bench
# model_cmp, its parameters from block runs at each corner) against the whole circuit's p1db (at the
# corner's own VDDH, as the model's block runs) and modulate at tt and ss_hot; a run that gave no data
# stops the table.
MVC = build/mvc
MVC_RUNS = signoff sim -j 2 signoff/lira.toml model_cmp --corner tt,ss_hot --out $(MVC)/model; \
	signoff sim -j 1 signoff/lira.toml p1db --corner tt --at vdd=3.3 --out $(MVC)/p1db_tt; \
	signoff sim -j 1 signoff/lira.toml p1db --corner ss_hot --at vdd=3.0 --out $(MVC)/p1db_ss_hot; \
	signoff sim -j 2 signoff/lira.toml modulate --corner tt,ss_hot --out $(MVC)/modulate
model-vs-circuit: layout seq
	-$(MVC_RUNS)
	$(PY) tools/model_vs_circuit.py \
	  --corner tt $(MVC)/model/spec/model_cmp/tt $(MVC)/p1db_tt/spec/p1db/tt_vdd_3.3 $(MVC)/modulate/spec/modulate/tt \
	  --corner ss_hot $(MVC)/model/spec/model_cmp/ss_hot $(MVC)/p1db_ss_hot/spec/p1db/ss_hot_vdd_3.0 $(MVC)/modulate/spec/modulate/ss_hot \
	  --command "signoff sim signoff/lira.toml model_cmp --corner tt,ss_hot" \
	  --command "signoff sim signoff/lira.toml p1db --corner tt --at vdd=3.3" \
	  --command "signoff sim signoff/lira.toml p1db --corner ss_hot --at vdd=3.0" \
	  --command "signoff sim signoff/lira.toml modulate --corner tt,ss_hot" \
	  --out docs/model-vs-circuit.md

# the tree's commit when make starts, which the recorded runs below name
TREE := $(shell git describe --always --dirty 2>/dev/null || echo unknown)

# The highest chip rate with every chip right at every corner (design review R12): modulate at each rate
# (the deck's .param rate and the post step's SIGNOFF_RATE, as the row b_excursion_200 passes it) at the
# five corners. A run that gave no figures fails the table (tools/chip_rate.py); a missed row is printed
# by signoff sim and is what the table records. About 25 runs of 3 to 4 minutes: a recorded run, not CI.
CR = build/chip-rate
CR_CORNERS = tt,ss_cold,ss_hot,sf_cold,ff_hot
CR_RATES = 100e6,125e6,150e6,175e6,200e6
CR_RUN = signoff sim -j 2 signoff/lira.toml modulate --corner $(CR_CORNERS) --at rate=$(CR_RATES) --out $(CR)
chip-rate: layout seq
	-$(CR_RUN)
	$(PY) tools/chip_rate.py $(CR) --corner $(CR_CORNERS) --rate $(CR_RATES) --command "$(CR_RUN)" \
	  --commit $(TREE) --out docs/chip-rate.md

# The datasheet (docs/datasheet.md) from its template and one signoff run of signoff/lira.toml (`signoff run`
# leaves it in build/signoff/lira; a CI run's folder works as well): the spec table at every corner from its
# values.csv, the figures its benches printed, and its curves drawn from the same run (--plots), so the
# datasheet's figures are that run's. A missing folder, file, column, corner or figure fails.
DS_RUN ?= build/signoff/lira
DS_COMMIT ?= $(TREE)
DS_LABEL ?= $(DS_RUN) at $(DS_COMMIT)
datasheet:
	@py="$(PLOTPY)"; if [ -z "$$py" ]; then $(MAKE) setup && py=/usr/bin/python3; fi; \
	$$py tools/datasheet.py $(DS_RUN) --commit "$(DS_COMMIT)" --label "$(DS_LABEL)" --plots --out docs/datasheet.md

# Each datasheet curve from a run of its own (build/ds/...), the same plot that make datasheet draws from a
# whole signoff run; each title names its run. A missed row is printed by signoff sim and does not stop the
# plot; a run that gave no data does.
DS = build/ds
DS_SP = signoff sim -j 2 signoff/lira.toml sparam --corner tt,ss_hot,ff_hot --samples 0 --out $(DS)/sparam
DS_P1 = signoff sim -j 2 signoff/lira.toml p1db --corner tt,ss_hot --at vdd=3.0 --out $(DS)/p1db
DS_MOD = signoff sim -j 1 signoff/lira.toml modulate --corner tt --at rate=100e6 --out $(DS)/modulate
DS_PN = signoff sim -j 1 signoff/lira.toml pn127 --corner tt --out $(DS)/pn127
ds-plots: ds-sparam ds-compression ds-modulate ds-pn127
ds-sparam: layout
	-$(DS_SP)
	$(PLOTPY) tools/plot_ds.py sparam $(DS)/sparam/spec docs/ds_sparam.png --corner tt,ss_hot,ff_hot \
	  --run "make ds-sparam at $(TREE): $(DS_SP)"
ds-compression: layout
	-$(DS_P1)
	$(PLOTPY) tools/plot_ds.py compression $(DS)/p1db/spec docs/ds_compression.png --corner tt,ss_hot --vdd 3.0 \
	  --run "make ds-compression at $(TREE): $(DS_P1)"
ds-modulate: layout seq
	-$(DS_MOD)
	$(PLOTPY) tools/plot_modulate.py $(DS)/modulate/spec/modulate/tt_rate_100000000.0 docs/ds_modulate.png \
	  --title "modulate at tt: 16-chip code, 10 dBm, 100 Mchip/s; make ds-modulate at $(TREE)"
ds-pn127: layout
	$(DS_PN)
	$(PLOTPY) tools/plot_pn127.py $(DS)/pn127/spec/pn127/tt docs/ds_pn127.png \
	  --title "PN127 at RFOUT, lira_model at tt (model, not transistors); make ds-pn127 at $(TREE)"
# The sequencer's one gate netlist (design review P4, P8): the flow's own synthesis (ORFS's synth step,
# flow/config.mk) of rtl/lira_seq.sv, build/seq/lira_seq.v, which the logic bench simulates with the
# kit's cell models beside the RTL, and the same as SPICE on the kit's sg13g2_stdcell subcircuits,
# build/seq/lira_seq.spice, which ip/lira.spice includes. signoff builds nothing, so .ci/run, make test
# and the main job make it first. Its run folder is emptied first, so a changed RTL (a planted fault's
# copy too) is always synthesised again (about 5 s); a failing synthesis fails the target.
SEQ = build/seq
FLOW_HOME ?= /opt/orfs/flow
ORFS_SYNTH = $(SEQ)/orfs/results/ihp-sg13g2/lira_seq/base/1_2_yosys.v
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
seq:
	rm -rf $(SEQ)/orfs $(SEQ)/lira_seq.v $(SEQ)/lira_seq.spice
	@mkdir -p $(SEQ)
	TMPDIR=/tmp $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk LIRA_TOP=$(CURDIR) \
	  WORK_HOME=$(CURDIR)/$(SEQ)/orfs synth >$(SEQ)/synth.log 2>&1 || { tail -30 $(SEQ)/synth.log; exit 1; }
	@grep -q 'sg13g2_' $(ORFS_SYNTH) || { echo "make seq: $(ORFS_SYNTH) holds no standard cell"; exit 1; }
	cp $(ORFS_SYNTH) $(SEQ)/lira_seq.v
	$(PY) tools/seq_spice.py $(SEQ)/lira_seq.v --cells $(STDCELL_SPICE) \
	  --source "$(SEQ)/lira_seq.v (ORFS synthesis of rtl/lira_seq.sv)" --out $(SEQ)/lira_seq.spice

# Every whole-circuit bench starts its operating point from the commanded state: benches/opstate.spice,
# made by tools/opstate.py from the opstate bench at tt. signoff's rebuilt check compares the committed
# file with the one made here, so `make test` makes it first.
# The same target writes the stress figures' node list (benches/stress_save.spice) from ip/.
STRESS_LIBS = --lib ip/lira_core.spice --lib ip/lira_stack.spice --lib ip/lira_tap.spice
# The top cell lira's nodesets (benches/opstate_lira.spice) add the sequencer's flops in normal mode
# after reset, from a transient of the gate netlist (bench opstate_seq), so make opstate needs make seq.
opstate: layout seq
	signoff sim signoff/lira.toml opstate --corner tt --out build/opstate
	signoff sim signoff/lira.toml opstate_seq --corner tt --out build/opstate/seq
	$(PY) tools/opstate.py build/opstate/spec/opstate/tt --out build/opstate/opstate.spice --side-a build/opstate/opstate_side_a.spice \
	  --seq build/opstate/seq/spec/opstate_seq/tt --lira build/opstate/opstate_lira.spice
	$(PY) tools/stress.py save $(STRESS_LIBS) --top xc:lira_core --out build/opstate/stress_save.spice

opstate-update: opstate
	cp build/opstate/opstate.spice benches/opstate.spice
	cp build/opstate/opstate_side_a.spice benches/opstate_side_a.spice
	cp build/opstate/opstate_lira.spice benches/opstate_lira.spice
	cp build/opstate/stress_save.spice benches/stress_save.spice

# The drawn stack: Magic draws it from the kit's generators with the schematic's sizes, then EXTBlock
# is added over each rppd (Magic writes none). Magic extracts each finger as a device of its own;
# layout/units.py joins them into the schematic's ringed units (the model's body resistance is per
# unit) and moves each resistor body's capacitances (a node of Magic's that floats at DC) half to each
# of its ends: the netlist that signoff/stack.toml names as the stack's extracted one.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# a Python with KLayout's module (the EDA tools' own, $PYTHON_EXE, where it is set)
KLPY = $(shell for p in $(PYTHON_EXE) python3 /opt/eda/bin/python3; do $$p -c 'import klayout.db' 2>/dev/null && { echo $$p; break; }; done)
layout: build/layout/lira_stack.gds build/layout/lira_stack_units.spice

build/layout/lira_stack.gds: layout/lira_stack.tcl layout/extblock.py ip/lira_stack.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lira_stack.tcl </dev/null >build/layout/magic.log 2>&1 || \
	  { tail -20 build/layout/magic.log; exit 1; }
	$(KLPY) layout/extblock.py build/layout/lira_stack_magic.gds $@

build/layout/lira_stack_units.spice: build/layout/lira_stack.gds layout/units.py
	signoff extract -D stack_netlist= signoff/lira.toml lira_stack --to build/layout/magic --out build/layout/extract
	$(PY) layout/units.py ip/lira_stack.spice build/layout/magic/lira_stack.spice $@

# Magic's extraction with resistance (signoff/stack.toml's netlist), for the recorded whole-circuit run
build/layout/rc/lira_stack.spice: build/layout/lira_stack.gds
	signoff extract signoff/stack.toml lira_stack --to build/layout/rc --out build/layout/extract_rc

# The recorded run: the whole circuit's sparam at tt and ss_hot with the drawn stack extracted with
# resistance, beside the capacitance-only netlist that every bench of make test simulates. A missed
# row is a recorded result; a run that gave no figures fails the table (tools/sparam_rc.py)
sparam-rc: layout build/layout/rc/lira_stack.spice
	signoff sim -D stack_netlist=build/layout/rc/lira_stack.spice signoff/lira.toml sparam --corner tt,ss_hot --samples 0 --out build/sparam-rc || \
	  echo "make sparam-rc: a row above is missed with resistance (recorded in the table, not a gate)"
	signoff sim signoff/lira.toml sparam --corner tt,ss_hot --samples 0 --out build/sparam-c || \
	  echo "make sparam-rc: a row above is missed with capacitance only"
	$(PY) tools/sparam_rc.py build/sparam-rc build/sparam-c --out docs/sparam-rc.md

# a Python with KLayout's module, Matplotlib and PIL (Debian's python3 with the EDA tools' klayout module)
LAYPY = $(shell for p in $(PYTHON_EXE) python3 /usr/bin/python3; do $$p -c 'import klayout.lay, matplotlib, PIL' 2>/dev/null && { echo $$p; break; }; done)
layout-png: build/layout/lira_stack.gds
	@test -n "$(LAYPY)" || { echo "make layout-png: no Python with klayout, matplotlib and PIL"; exit 1; }
	$(LAYPY) layout/plot.py $< docs/lira_stack_layout.png \
	  --title "lira_stack as drawn (layout/lira_stack.tcl), make layout-png at $$(git describe --always --dirty)"

unit:
	$(PY) -m pytest -q -p no:cacheprovider tests

# Each configuration runs side by side with the others (the drawn stack's extraction with resistance
# takes minutes of one core while the whole circuit's runs take the rest); each one's output is printed
# whole once it ends, and any that did not end in PASS or OPEN fails the target.
signoff:
	@mkdir -p build; pids=""; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); signoff run $$c >build/signoff-$$n.log 2>&1 & pids="$$pids $$!:$$c"; done; \
	st=0; for p in $$pids; do c=$${p#*:}; n=$$(basename $$c .toml); \
	  wait $${p%%:*} || st=1; echo "== signoff run $$c"; cat build/signoff-$$n.log; done; exit $$st

test: unit layout seq opstate signoff

sweep-taper: seq
	$(PY) tools/sweep_taper.py --jobs 3 --out docs/taper.md

sweep-bias: layout seq
	$(PY) tools/sweep_bias.py --corner tt,sf_cold,ss_hot --jobs 3 --out docs/bias-edge.md

crossings:
	$(PY) tools/crossings.py --jobs 4 --out docs/crossings.md

pending:
	@cat signoff/pending

clean:
	rm -rf build
