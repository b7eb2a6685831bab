# ============================================================================
# Makefile: gilded-edge benches, tests and sign-off
# ============================================================================
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all setup test pytest signoff lock plots loop-whole loop-all-codes loop-behavioural loop-timing div logic \
	phase-noise tuning-plot spe-extras dtc-extras sim clean

all: test

# ---------------------------------------------------------------- set-up
# Python packages from requirements.txt; the simulators and signoff must be on PATH
setup:
	@for tool in ngspice iverilog vvp signoff; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- the tests
test: setup pytest signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "---- signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# ---------------------------------------------------------------- the main job
# typical lock: check run on transistors, settling run, figures and plot
lock: setup
	@mkdir -p build/plots
	$(PYTHON) benches/loop.py --corner tt --plot build/plots/lock_typical.png

# the committed plots, refreshed from their runs
plots: lock
	cp build/plots/lock_typical.png doc/plots/lock_typical.png

# ---------------------------------------------------------------- long runs
# every block on transistors for the whole settling run (5.0 us: about 12 hours a corner by make loop-timing)
loop-whole: setup
	@mkdir -p build
	$(PYTHON) benches/loop.py --run whole --corner $(CORNER) \
		--plot build/loop_whole_$(CORNER).png 2>&1 | tee build/loop_whole_$(CORNER).log

# the settling run on transistors (ring and divider modelled, as in sign-off) at 830.859375 MHz
# (N = 16 + 79/128, whose fraction walks every DTC code once in 128 cycles) at ss_hot, beside the
# model's lock_all_codes figure there; recorded in doc/runs.md
loop-all-codes: setup
	@mkdir -p build
	$(PYTHON) benches/loop.py --run settle --corner ss_hot --channel 830.859375 \
		2>&1 | tee build/loop_all_codes_ss_hot.log

# development: the settling run with stand-ins for bias, DTC, PFD, pump and filter
loop-behavioural: setup
	$(PYTHON) benches/loop.py --run settle --behavioural all --corner $(CORNER)

# 100 ns of the whole transistor deck, timed
loop-timing: setup
	@for corner in tt ss_hot; do \
		echo "---- $$corner"; \
		$(PYTHON) benches/loop.py --run timing --corner $$corner || exit 1; \
	done

div: setup
	$(PYTHON) benches/div.py $(CORNER)

# ge_ctrl's cocotb bench around the loop model (about 3 minutes)
logic: setup
	$(PYTHON) benches/logic.py

# ge_ctrl's logic area: yosys (read_slang) maps it to sky130_fd_sc_hd at tt, without the flow's
# dont-use cells (lpflow, probe); prints cells, flops and cell area, no placement (a few seconds)
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
.PHONY: logic-area
logic-area:
	@test -f "$(LIBERTY)" || { echo "logic-area: no Liberty file $(LIBERTY)" >&2; exit 1; }
	@mkdir -p build
	@rm -f build/logic_area.txt
	yosys -q -l build/logic_area.log -p "read_slang --top ge_ctrl $(wildcard rtl/*.sv); \
		synth -top ge_ctrl -flatten; dfflibmap -dont_use *lpflow* -liberty $(LIBERTY); \
		abc -dont_use *lpflow* -dont_use *probe* -liberty $(LIBERTY); opt_clean; \
		tee -q -o build/logic_area.txt stat -liberty $(LIBERTY)"
	@awk '$$3 == "cells" { cells = $$1 } \
		$$NF ~ /^sky130_fd_sc_hd__[se]?d(f|l[^y])/ { flops += $$1 } \
		/Chip area for module/ { area = $$NF } \
		END { if (cells == "" || area == "" || flops == 0) { print "logic-area: stat not read" > "/dev/stderr"; exit 1 } \
		      printf "cells = %d\nflops = %d\narea_um2 = %.1f\n", cells, flops, area }' build/logic_area.txt

# jitter by source at 810 MHz, typical, at the icp the rule picks: an estimate from
# the ISF and .noise, drawn by the model bench's own run (about 4 minutes, 7 CPU-minutes);
# refreshes the committed plot
phase-noise: setup
	$(PYTHON) benches/model.py --plot doc/plots/phase_noise_tt.png

# the tuning curves of every band at tt from band chains (about 3 minutes, 5 CPU-minutes);
# refreshes the committed plot
tuning-plot: setup
	$(PYTHON) -m ge.plots tuning --corner tt --out doc/plots/tuning_tt.png

# the spe bench's diagnostics (one-sided pulses, bleed step, sign threshold) at sample 1
# of every corner (about 10 CPU-minutes)
spe-extras: setup
	@for c in tt ss_hot ff_cold sf_cold fs_hot; do \
		echo "---- $$c"; \
		$(PYTHON) benches/spe.py --corner $$c --seed 1 --extras \
			--folder build/bench/spe_extras_$$c || exit 1; \
	done

# the dtc bench's figures that decide no row (0.4 V: least full scale, largest trim
# step, INL at the 1 ns trim), at CORNER (about 1 CPU-minute)
dtc-extras: setup
	$(PYTHON) benches/dtc.py --extras --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=dtc CORNER=ss_hot
sim: setup
	signoff sim signoff/gilded_edge.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
