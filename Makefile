CONFIG := signoff/bamspreadclock.toml
CORNER ?= tt
WIRE ?= 1x
PYTHON ?= python3

.PHONY: deps test osc divider loop settle pump cycles model logic flow layout tuning osc-extremes divider-wires hand signoff signoff-2x wire-loads results ci clean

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

# cancellation DAC bench: INL under 20 mismatch seeds, fed by the bias and the pump's unit diode
.PHONY: qdac
qdac: $(DEPS)
	signoff sim $(CONFIG) qdac --corner $(CORNER)

# the loop bench's settling run, the transistor detector, pump, amplifier, filter and bias
# around a behavioural ring and divider fitted at the corner, for design work outside CI
settle: $(DEPS)
	BAMSPREAD_LOOP=settle signoff sim $(CONFIG) loop --corner $(CORNER) --out build/runs/settle.$(CORNER)

# the logic's stock OpenROAD flow as signoff runs it, and by hand in build/flow with the plot
flow: $(DEPS)
	signoff sim $(CONFIG) flow

layout: $(DEPS)
	$(PYTHON) benches/flow.py
	$(PYTHON) benches/plot_layout.py build/flow doc/plots/logic_layout.png

# tuning curves of every band at the five corners, outside signoff, and their plot
TUNING_CORNERS := tt ss_hot ff_cold ss_hot_rlow ff_cold_rhigh

tuning: $(DEPS)
	for corner in $(TUNING_CORNERS); do $(PYTHON) benches/tuning.py --corner $$corner || exit 1; done
	$(PYTHON) benches/plot_tuning.py build/tuning doc/plots/tuning.png

# osc bench at the sixteen process, supply, temperature and scale extremes, outside signoff,
# JOBS corners at a time, and its table in build/osc_extremes/table.md
JOBS ?= 3

osc-extremes: $(DEPS)
	mkdir -p build/osc_extremes && git describe --always --dirty > build/osc_extremes/commit
	$(PYTHON) benches/osc_extremes.py all --jobs $(JOBS)

# divider bench at 1x, 2x and 3x wire loads at every corner, and its table
WIRES := 1x 2x 3x

divider-wires: $(DEPS)
	for wire in $(WIRES); do \
	  rm -rf build/runs/divider.$$wire && mkdir -p build/runs && \
	  git describe --always --dirty > build/runs/divider.$$wire.commit && \
	  signoff sim $(CONFIG) divider -D wire=$$wire -j 3 --out build/runs/divider.$$wire \
	    > build/runs/divider.$$wire.log 2>&1; \
	  echo "signoff sim exit $$? (a row missed at 3x exits 1)" >> build/runs/divider.$$wire.log; \
	done
	$(PYTHON) benches/divider_wires.py build/runs doc/divider_wires.md

# folder for running any deck of benches/ by hand, build/hand/CORNER-WIRE
hand:
	$(PYTHON) benches/hand.py --corner $(CORNER) --wire $(WIRE)

# whole sign-off at 1x and at 2x wire loads (ONLY=spec for the rows alone); each run's report
# is kept in build/wire/WIRE with its command and commit for the margin table
signoff: $(DEPS)
	$(call keep-run,1x,signoff run $(CONFIG)$(if $(ONLY), --only $(ONLY)))

signoff-2x: $(DEPS)
	$(call keep-run,2x,signoff run $(CONFIG) -D wire=2x$(if $(ONLY), --only $(ONLY)))

wire-loads:
	$(PYTHON) doc/wire_loads.py build/wire/1x build/wire/2x doc/wire_loads.md doc/datasheet.md

# results table of README.md and the datasheet from the run that make signoff kept
results:
	$(PYTHON) doc/results.py build/wire/1x README.md doc/datasheet.md

define keep-run
	git describe --always --dirty > build/commit.$(1)
	$(2); status=$$?; \
	rm -rf build/wire/$(1) && mkdir -p build/wire/$(1)/spec && cp build/signoff/bamspreadclock/report.json build/wire/$(1)/ && \
	cp build/signoff/bamspreadclock/spec/values.csv build/signoff/bamspreadclock/spec/table.md build/wire/$(1)/spec/ && \
	mv build/commit.$(1) build/wire/$(1)/commit && echo "$(2)" > build/wire/$(1)/command; exit $$status
endef

ci:
	bash .ci/run

clean:
	rm -rf build
