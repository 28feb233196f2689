CONFIG := signoff/bamspreadclock.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: test osc divider loop signoff signoff-2x ci clean

test:
	$(PYTHON) -m pytest -q tests

osc divider loop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

signoff-2x:
	signoff run $(CONFIG) -D wire=2x

ci:
	bash .ci/run

clean:
	rm -rf build
