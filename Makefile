# Piesel

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
CONFIG := signoff/piesel.toml
CORNER ?= typ
SEED ?=
COSIM := build/cosim/survivor_cosim.so

.PHONY: all cosim sim mc test pytest signoff blocks nodesets variance crossings draw extract layout picture model yield datasheet clean

all: cosim

# Build the d_cosim library of the selection logic
cosim: $(COSIM)

$(COSIM): rtl/survivor_ctrl.sv rtl/survivor_cosim.sv tb/build_cosim
	tb/build_cosim build/cosim

# Power up the whole reference once, nominal or one seeded die
# A seeded run draws two dies with signoff's --seed SEED, the fewest that signoff draws, and prints the
# first one's figures whatever the two-die statistic says; a missing figure still fails.
POWERUP_AT := --at ramp_us=10 --at rst_us=20 --at tstop_us=370
WATCH := python3 -m piesel.watch

sim: $(COSIM)
ifeq ($(SEED),)
	@echo "make sim: one power-up transient of the whole reference at $(CORNER), about 8 minutes of one core"
	@status=0; $(WATCH) build/sim -- $(SIGNOFF) sim $(CONFIG) powerup --corner $(CORNER) $(POWERUP_AT) \
	    -j 1 --out build/sim || status=$$?; \
	python3 -m piesel.report sim build/sim $(CORNER) && exit $$status
else
	@echo "make sim: DC contests and a power-up transient of two dies drawn with --seed $(SEED) at $(CORNER)"
	@$(WATCH) build/sim -- $(SIGNOFF) sim $(CONFIG) choice --corner $(CORNER) --samples 2 --seed $(SEED) \
	    -j 2 --out build/sim || true
	@python3 -m piesel.report choice build/sim $(CORNER)
endif

# VREF error of one seeded die, first pair forced and after selection, drawn as for make sim
mc:
	@test -n "$(SEED)" || { echo "make mc needs SEED=n" >&2; exit 2; }
	@echo "make mc: the mismatch set's runs of two dies drawn with --seed $(SEED) at $(CORNER)"
	@$(WATCH) build/mc -- $(SIGNOFF) sim $(CONFIG) mismatch --corner $(CORNER) --samples 2 --seed $(SEED) \
	    -j 2 --out build/mc || true
	@python3 -m piesel.report mc build/mc $(CORNER)

# Every test, then the sign-off of the reference with the drawn blocks' own sign-offs beside it
test: pytest signoff

pytest:
	python3 -m pytest -q tests

# The blocks' sign-offs take one core beside the reference's run. The reference's last line is
# printed again at the end, since only that verdict signs the reference off. The inner make is
# called by name, not as $(MAKE), so that make -n prints this recipe instead of running it.
signoff: $(COSIM)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build
	@rm -f build/blocks.status
	@( make --no-print-directory blocks > build/blocks.log 2>&1; echo $$? > build/blocks.status ) & \
	status=0; $(SIGNOFF) run $(CONFIG) | tee build/signoff.log || status=$$?; wait; \
	echo "drawn blocks (build/blocks.log):"; cat build/blocks.log; \
	blocks=$$(cat build/blocks.status 2>/dev/null || echo 1); \
	echo "reference: $$(tail -n 1 build/signoff.log)"; \
	test $$status -eq 0 -a $$blocks -eq 0

# Draw, extract and sign off each drawn block alone, then run the project's own rule script on it
BLOCK_JOBS ?= 1
blocks: extract
	@for block in $(DRAWN); do $(SIGNOFF) run signoff/$$block.toml -j $(BLOCK_JOBS) || exit 1; done
	@for block in $(DRAWN); do python3 layout/rules.py build/layout/$$block.gds || exit 1; done

# Write the benches' nodesets from a load sweep of the whole reference at each corner. Each sweep
# starts from the present nodesets, so a corner that no longer converges needs its set first.
NODES := build/nodes/spec/nodes
nodesets:
	mkdir -p build
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "nodes"\ndeck = "benches/nodes.sp"\n'; } > build/nodes.toml
	$(SIGNOFF) sim build/nodes.toml nodes --corner typ,slow,fast -j 3 --out build/nodes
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

# Each block's shortest bench at the crossings of the specification's ranges, and the mismatch set at
# one of them, outside CI; the results go to doc/crossings.rst, failures too
CORES ?= 8

crossings: $(COSIM)
	python3 -m piesel.crossings -j $(CORES)

# Draw the core's three blocks with the kit's cells and PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_CONFIG ?= $(CONFIG)
DRAWN := banba_core candidate_bank error_amp

draw:
	@for block in $(DRAWN); do $(KLAYOUT) -r layout/$$block.py || exit 1; done

# Extract each block and write the netlists that their configurations simulate
# banba_core simulates its own copy of Magic's netlist; the others simulate signoff's.
extract: draw
	$(SIGNOFF) extract signoff/banba_core.toml banba_core -D pex=
	python3 layout/extracted.py build/extracted/banba_core.spice build/layout/banba_core_pex.spice
	$(SIGNOFF) extract signoff/candidate_bank.toml candidate_bank
	$(SIGNOFF) extract signoff/error_amp.toml error_amp

# Check each drawn block alone, then run the reference's tempco bench on the extracted blocks and on the
# schematics. The reference simulates a block's extracted netlist only once LAYOUT_CONFIG gives it its layout key.
layout: BLOCK_JOBS = $(CORES)
layout: blocks
	@for block in $(DRAWN); do grep -q "layout = \"build/layout/$$block.gds\"" $(LAYOUT_CONFIG) || \
	    echo "make layout: $(LAYOUT_CONFIG) gives $$block no layout, so the extracted run below simulates its schematic" >&2; done
	$(SIGNOFF) sim $(LAYOUT_CONFIG) tempco --corner typ -j 1 --out build/layout/extracted
	$(SIGNOFF) sim $(LAYOUT_CONFIG) tempco --corner typ -j 1 --schematic --out build/layout/schematic
	@echo "extracted:"; python3 -m piesel.report tempco build/layout/extracted typ
	@echo "schematic:"; python3 -m piesel.report tempco build/layout/schematic typ

# Draw doc/layout_BLOCK.png of each drawn block
picture: draw
	@for block in $(DRAWN); do LAYOUT_GDS=build/layout/$$block.gds LAYOUT_PNG=doc/layout_$$block.png \
	    $(KLAYOUT) -r layout/picture.py || exit 1; done

model:
	@echo "make model: the Verilog-A model is not built yet (listed in signoff/pending)" >&2; exit 1

yield:
	@echo "make yield: the model dies need the Verilog-A model, not built yet (listed in signoff/pending)" >&2; exit 1

datasheet:
	@echo "make datasheet: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
