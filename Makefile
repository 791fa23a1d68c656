PYTHON ?= python3
CONFIGS := primitives cells bpsk_demod

.PHONY: all install lock fit analysis second netlists gds check-rings check-centroid signoff test demo clean

all: netlists gds

# The package and its test extra, into the Python that runs the steps (pip
# only fetches what is missing, so a fresh machine gets all of it).
install:
	$(PYTHON) -m pip install -q --no-cache-dir -e '.[test]'

# The locked specification: an equal copy of the shared lock, committed. The
# project's signoff/pending is its own narrowed list, so it is not copied over.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Hand analysis: fit, then pick. A fault's build never runs this step: it
# would overwrite a planted size.
fit: install
	$(PYTHON) -m osslinkcells.analysis.fit

analysis: fit
	$(PYTHON) -m osslinkcells.analysis.pick

# Second simulations of the analysis: schematic runs of the reference, the clk2f
# source, the cell benches and the link bench on a stand-in, on the committed
# sizing; the report reads their results files.
second: install
	$(PYTHON) -m osslinkcells.analysis.sim_reference --write design/second/reference.toml
	$(PYTHON) -m osslinkcells.analysis.sim_tracking --write design/second/tracking.toml
	$(PYTHON) -m osslinkcells.analysis.sim_cells --write design/second/cells.toml
	$(PYTHON) -m osslinkcells.analysis.sim_link --write design/second/link.toml
	$(PYTHON) -m osslinkcells.analysis.sim_hold --write design/second/hold.toml
	$(PYTHON) -m osslinkcells.analysis.sim_ramp --write design/second/ramp.toml

# netlists and gds run the package from this folder (python3 -m from the root),
# never installing it: a fault's build runs them in a copy of the project.
netlists:
	$(PYTHON) -m osslinkcells.build netlists
	$(PYTHON) -m osslinkcells.build primitives

gds:
	$(PYTHON) -m osslinkcells.build gds
	$(PYTHON) -m osslinkcells.build primitives

# Ring check. No rings file at all is a failure, not a pass.
check-rings:
	$(PYTHON) -m osslinkcells.checks.rings $(foreach r,$(wildcard build/gds/*.rings.json),$(r:.rings.json=.gds) $(r))

# Centroid check, both arrays.
check-centroid:
	$(PYTHON) -m osslinkcells.checks.centroid build/gds/cap_array.gds c1 c2
	$(PYTHON) -m osslinkcells.checks.centroid build/gds/cap_array_c2_half.gds c1 c2

# Every configuration, whole; the last line of each run is its verdict.
signoff: netlists gds
	@for c in $(CONFIGS); do signoff run signoff/$$c.toml || exit 1; done

test: install
	$(PYTHON) -m pytest -q tests

# Each configuration's verdict, until the block's link bench exists.
demo: install netlists gds
	@for c in $(CONFIGS); do printf '%s: ' $$c; signoff run signoff/$$c.toml | tail -n 1; done

clean:
	rm -rf build
