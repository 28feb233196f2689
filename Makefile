CONFIG := signoff/bamspreadclock.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: deps test osc divider loop pump cycles model logic tuning divider-wires signoff signoff-2x ci clean

# Python packages, installed once for each change of requirements.txt
DEPS := build/.deps

deps: $(DEPS)

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

osc divider loop pump cycles model logic: $(DEPS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# tuning curves of every band at the three corners, outside signoff, and their plot
tuning: $(DEPS)
	for corner in tt ss_hot ff_cold; do $(PYTHON) benches/tuning.py --corner $$corner || exit 1; done
	$(PYTHON) benches/plot_tuning.py build/tuning doc/plots/tuning.png

# divider bench at 1x, 2x and 3x wire loads at every corner, and its table
WIRES := 1x 2x 3x

divider-wires: $(DEPS)
	for wire in $(WIRES); do \
	  rm -rf build/runs/divider.$$wire && mkdir -p build/runs/divider.$$wire && \
	  git describe --always --dirty > build/runs/divider.$$wire/commit && \
	  signoff sim $(CONFIG) divider -D wire=$$wire -j 3 --out build/runs/divider.$$wire \
	    > build/runs/divider.$$wire/sim.log 2>&1; \
	done
	$(PYTHON) benches/divider_wires.py build/runs doc/divider_wires.md

signoff: $(DEPS)
	signoff run $(CONFIG)

signoff-2x: $(DEPS)
	signoff run $(CONFIG) -D wire=2x

ci:
	bash .ci/run

clean:
	rm -rf build
