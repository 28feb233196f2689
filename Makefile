CONFIG := signoff/bamspreadclock.toml
CORNER ?= tt
WIRE ?= 1x
PYTHON ?= python3

.PHONY: deps test osc divider loop pump cycles model logic tuning hand signoff signoff-2x ci clean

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

# folder for running any deck of benches/ by hand, build/hand/CORNER-WIRE
hand:
	$(PYTHON) benches/hand.py --corner $(CORNER) --wire $(WIRE)

signoff: $(DEPS)
	signoff run $(CONFIG)

signoff-2x: $(DEPS)
	signoff run $(CONFIG) -D wire=2x

ci:
	bash .ci/run

clean:
	rm -rf build
