# ============================================================================
# Makefile: gilded-edge benches, tests and sign-off
# ============================================================================
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all test pytest signoff lock loop-whole loop-behavioural loop-timing div sim clean

all: test

# ---------------------------------------------------------------- the tests
test: pytest signoff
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
lock:
	$(PYTHON) benches/loop.py --corner tt --plot doc/plots/lock_typical.png

# ---------------------------------------------------------------- long runs
# every block on transistors for the whole step (11 to 13 hours a corner by make loop-timing)
loop-whole:
	$(PYTHON) benches/loop.py --run whole --corner $(CORNER) \
		--plot build/loop_whole_$(CORNER).png 2>&1 | tee build/loop_whole_$(CORNER).log

# development: the settling run with stand-ins for bias, DTC, PFD, pump and filter
loop-behavioural:
	$(PYTHON) benches/loop.py --run settle --behavioural all --corner $(CORNER)

# 100 ns of the whole transistor deck, timed
loop-timing:
	@for corner in tt ss_hot; do \
		echo "---- $$corner"; \
		$(PYTHON) benches/loop.py --run timing --corner $$corner || exit 1; \
	done

div:
	$(PYTHON) benches/div.py $(CORNER)

# one bench at one corner while designing: make sim BENCH=dtc CORNER=ss_hot
sim:
	signoff sim signoff/gilded_edge.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
