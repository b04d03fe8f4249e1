# budpadguard: simulation and sign-off

CONFIG  := signoff/budpadguard.toml
CORNER  ?= tt
TEMP    ?= 27
MODE    ?= PS
SIGNOFF ?= signoff
PYTHON  ?= python3

hbm_bench = hbm_$(shell echo $(MODE) | tr 'A-Z' 'a-z')

.PHONY: sim hbm bench unit signoff pending test model-check sweeps clean

sim:
	$(SIGNOFF) sim $(CONFIG) mux --corner $(CORNER) --at temp=$(TEMP)

hbm:
	$(SIGNOFF) sim $(CONFIG) $(hbm_bench) --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

model-check:
	@echo "model-check: the real-number model is not built yet" >&2
	@exit 1

clean:
	rm -rf build
