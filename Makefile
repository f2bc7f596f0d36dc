# Piesel

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
CONFIG := signoff/piesel.toml
CORNER ?= typ
SEED ?=
COSIM := build/cosim/survivor_cosim.so

.PHONY: all cosim sim mc test pytest signoff nodesets variance layout model yield datasheet clean

all: cosim

# Build the d_cosim library of the selection logic
cosim: $(COSIM)

$(COSIM): rtl/survivor_ctrl.sv rtl/survivor_cosim.sv tb/build_cosim
	tb/build_cosim build/cosim

# Power up the whole reference, nominal or one seeded die. signoff draws at least two samples,
# so a seeded run draws two dies with signoff's --seed SEED and prints the first one's figures.
sim: $(COSIM)
ifeq ($(SEED),)
	$(SIGNOFF) sim $(CONFIG) powerup --corner $(CORNER) --out build/sim | \
	    grep -E '(vref_mv|chosen_pair|startup_us|ready_us|idd_ua) ='
else
	$(SIGNOFF) sim $(CONFIG) choice --corner $(CORNER) --samples 2 --seed $(SEED) -j 2 --out build/sim
	grep -E '^(transient_pair|rule_pair|startup_us|choice_match|survivor_offset_mv) =' \
	    build/sim/spec/choice/$(CORNER)_sample_1/command.log
endif

# VREF error of one seeded die, first pair forced and after selection (two dies are drawn with
# --seed SEED, as for sim; the first one's figures are printed)
mc:
	@test -n "$(SEED)" || { echo "make mc needs SEED=n" >&2; exit 2; }
	$(SIGNOFF) sim $(CONFIG) mismatch --corner $(CORNER) --samples 2 --seed $(SEED) -j 2 --out build/mc
	grep -E '^(forced_error_pct|vref_error_pct|survivor) =' \
	    build/mc/spec/mismatch/$(CORNER)_sample_1/command.log

# Every test, then the sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: $(COSIM)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# Write the benches' nodesets from a load sweep of the whole reference at each corner. Each sweep
# starts from the present nodesets, so a corner that no longer converges needs its set first.
NODES := build/nodes/spec/nodes
nodesets:
	mkdir -p build
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "nodes"\ndeck = "benches/nodes.sp"\n'; } > build/nodes.toml
	$(SIGNOFF) sim build/nodes.toml nodes --corner typ,slow,fast -j 2 --out build/nodes
	python3 -m piesel.nodesets typ=$(NODES)/typ/nodes.raw slow=$(NODES)/slow/nodes.raw fast=$(NODES)/fast/nodes.raw

# Split the VREF error and va - vb of seeded dies by device group, at the corner's temperature
SAMPLES ?= 8
CELLS := "banba_core", "core_support", "error_amp", "candidate_bank", "output_buffer", "survivor_comparator", "level_shifters"
variance:
	mkdir -p build
	printf 'include = "%s"\n\n[[bench]]\nname = "variance"\ncommand = "python3 -m piesel.variance"\ncell = [%s]\n' \
	    '$(CONFIG)' '$(CELLS)' > build/variance.toml
	$(SIGNOFF) sim build/variance.toml variance --corner $(CORNER) --samples $(SAMPLES) -j 2 --out build/variance
	python3 -m piesel.variance table build/variance/spec/variance

layout:
	@echo "make layout: the drawn core is not built yet (listed in signoff/pending)" >&2; exit 1

model:
	@echo "make model: the Verilog-A model is not built yet (listed in signoff/pending)" >&2; exit 1

yield:
	@echo "make yield: the model dies need the Verilog-A model, not built yet (listed in signoff/pending)" >&2; exit 1

datasheet:
	@echo "make datasheet: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
