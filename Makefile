CONFIG := signoff/rietrackhold.toml
CORNER ?= tt
BENCHES := tone step loop_hold loop_track offset noise power function startup stress supply
REVIEW := noise track_step stress junction switch_timing cnm fold_edge crossings coupling mismatch tradeoff wiring r3 pz shield mim supply
SIM = build/signoff/rietrackhold.sim
LEAVES := bootstrap_switch sampling_network input_stage output_stage bias_network
PYTHON_EXE ?= python3

.PHONY: setup plots main test check pending signoff layout picture char runs run-headroom $(addprefix run-,$(REVIEW)) $(BENCHES) clean

# the python packages that the benches, the model fit, the layout scripts and the tests import
setup:
	python3 -m pip install --quiet --no-cache-dir numpy scipy control matplotlib pytest klayout

# tone at the typical corner, its SFDR and a plot of the held output and its spectrum
main: layout
	signoff sim $(CONFIG) tone --corner tt
	SIGNOFF_DIR=$(SIM).tone/spec/tone/tt python3 benches/post/tone.py --plot doc/tone_tt.png

test: check pending layout signoff

check:
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# every configuration in signoff/, whole; the included limits files are not configurations.
# every run is printed, then each configuration's verdict line again at the end
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff:
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    signoff run $$config > $$log 2>&1 || status=1; \
	    cat $$log; \
	done; \
	echo; echo "verdicts:"; \
	for config in $(CONFIGS); do tail -n 1 build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# each leaf is drawn by its own script into build/gds/CELL.gds, then the whole track-and-hold from them
layout:
	@for cell in $(LEAVES) trackhold; do \
	    $(PYTHON_EXE) layout/$$cell.py || exit 1; \
	done

# the picture of the whole layout in the documentation
picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/trackhold.gds doc/layout.png

# one bench at one corner: make step CORNER=ss_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the datasheet's curves, each from its own simulation, one after another
plots: layout
	for script in tone_ss_cold step_ss_hot loop_hold cnm read_instant supply; do python3 doc/plots/$$script.py || exit 1; done

char:
	python3 char/gmid.py

# runs of the design review, outside CI, recorded under runs/
runs: run-headroom $(addprefix run-,$(REVIEW))

run-headroom:
	python3 runs/headroom.py --output runs/headroom.md

$(addprefix run-,$(REVIEW)):
	python3 runs/$(@:run-%=%).py

clean:
	rm -rf build
