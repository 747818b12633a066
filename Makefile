# ----------------------------------------------------------------------------
# Makefile    Gilrung simulation and sign-off targets
# ----------------------------------------------------------------------------

CONFIG  := signoff/gilrung.toml
LADDER  := signoff/gilrung_ladder.toml
SWEEPS  := sweeps/gilrung_sweeps.toml
BENCHES := pad dc model settle loop startup current psrr function lshift switching supply_order power powerdown tap
JOBS    ?= $(shell nproc)
PYTHON  ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

.PHONY: all layout layout-png extract curves model seq flow sim crossings termination tap-sweep mismatch cost check signoff pending test clean

all: check

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------
# Each block in DRAWN has its script layout/BLOCK.py and its configuration
# signoff/gilrung_BLOCK.toml. The ladder comes first, because the other
# configurations simulate its merged netlist.
DRAWN := ladder bias lshift testmux buffer power

# The GDS is rebuilt every time, because a patched copy of a script must
# never meet a GDS drawn from the clean one. Each KLayout run gets a temporary
# folder of its own, because the kit's PCell library writes its preprocessed
# modules there under fixed names, and KLayout runs of patched copies that
# signoff builds at the same time removed each other's files.
layout:
	@for block in $(DRAWN); do \
	  echo "$(KLAYOUT) -zz -r layout/$$block.py"; \
	  scratch=$$(mktemp -d) || exit 1; \
	  TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/$$block.py; status=$$?; \
	  rm -rf "$$scratch"; \
	  [ $$status -eq 0 ] || exit 1; \
	done

layout-png: layout
	@for block in $(DRAWN); do \
	  echo "$${PYTHON_EXE:-python3} layout/plot_layout.py build/gds/gilrung_$$block.gds doc/$${block}_layout.png"; \
	  $${PYTHON_EXE:-python3} layout/plot_layout.py build/gds/gilrung_$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
# Magic's flat netlist keeps every finger as a device. The merge writes each
# group of parallel fingers as one device of the kit's model, and every
# configuration simulates that netlist. The old outputs are removed first, so
# that a failed step never leaves a netlist of an earlier layout behind.
# -D merged= drops the block's extracted key for this one call, so that
# signoff writes Magic's netlist and not the merged one.
extract: layout
	rm -rf build/flat build/merged
	@for block in $(DRAWN); do \
	  echo "signoff extract -D merged= signoff/gilrung_$$block.toml gilrung_$$block --to build/flat"; \
	  signoff extract -D merged= signoff/gilrung_$$block.toml gilrung_$$block --to build/flat || exit 1; \
	  $(PYTHON) -m gilrung.merge_fingers build/flat/gilrung_$$block.spice -o build/merged/gilrung_$$block.spice || exit 1; \
	done

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------
# Every curve is simulated afresh, outside CI, into build/curves.
curves: extract model seq
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plot_curves.py

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

model:
	mkdir -p build/model
	openvaf model/gilrung.va -o build/model/gilrung.osdi

# ----------------------------------------------------------------------------
# Sequencer netlists
# ----------------------------------------------------------------------------
# Rebuilt every time, like the layout, so that a patched copy of the RTL
# never meets a netlist synthesised from the clean one.
seq:
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c synth/gilrung_seq.tcl
	$(PYTHON) synth/seq_spice.py build/seq/gilrung_seq.json build/seq/gilrung_seq.spice

# ----------------------------------------------------------------------------
# Sequencer flow
# ----------------------------------------------------------------------------
# The flow and the kit's DRC rebuild build/flow from clean every time, and
# the flow bench reads their reports.
flow:
	flow/run.sh

# ----------------------------------------------------------------------------
# Typical-corner benches
# ----------------------------------------------------------------------------
sim: extract model seq
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS)

# ----------------------------------------------------------------------------
# Sweeps outside CI
# ----------------------------------------------------------------------------
# These run from a configuration that CI never reads. The crossings and the
# tap sweep simulate the merged extracted blocks. The termination sweep edits
# the schematic ladder's termination parameter, so it runs with --schematic.
crossings: extract model seq
	$(PYTHON) sweeps/crossings.py

termination:
	signoff sim $(SWEEPS) termination --schematic --corner tt,ss_cold,ff_hot -j 3 --out build/termination
	$(PYTHON) sweeps/termination.py --summary build/termination
	signoff sim $(SWEEPS) termination_mismatch --schematic --corner tt -j 3 --out build/termination_mismatch
	$(PYTHON) sweeps/termination.py --summary build/termination_mismatch --bench termination_mismatch --cases tt:27

TAP_SWEEP := build/tap_sweep

tap-sweep: extract
	rm -rf $(TAP_SWEEP)
	signoff sim $(SWEEPS) tap_sweep --corner tt --out $(TAP_SWEEP)
	$(PYTHON) sweeps/tap_sweep.py $(TAP_SWEEP)

# ----------------------------------------------------------------------------
# Ladder mismatch outside CI
# ----------------------------------------------------------------------------
# The extracted ladder at tt and 27 C, one run for each fixed seed. signoff
# also runs the ladder row's -40 and 125 C cases with no mismatch, which the
# summary leaves out.
SAMPLES := 300

mismatch: extract
	signoff sim $(LADDER) ladder --corner tt --samples $(SAMPLES) -j 2 --out build/mismatch
	$(PYTHON) sweeps/mismatch.py build/mismatch --samples $(SAMPLES)

# ----------------------------------------------------------------------------
# Simulation cost
# ----------------------------------------------------------------------------
# Runs, single-thread minutes, rows kept and gmin fallbacks of each bench,
# read from the run folders that the last sign-off run left.
cost:
	$(PYTHON) -m gilrung.cost build/signoff

# ----------------------------------------------------------------------------
# Continuous integration
# ----------------------------------------------------------------------------
# The pending list, the cost table and the linearity cases are printed
# whatever the verdict, and the target then fails if the sign-off run did or
# a run folder cannot be read.
check: extract model seq flow
	@status=0; \
	for block in $(DRAWN); do signoff run signoff/gilrung_$$block.toml || status=$$?; done; \
	signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== make cost"; $(MAKE) --no-print-directory cost || status=1; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: extract model seq flow
	for block in $(DRAWN); do signoff run signoff/gilrung_$$block.toml || exit 1; done
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
