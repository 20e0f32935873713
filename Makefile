PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup lane layout extract layout-plots test pytest signoff plots clean

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lane: setup extract
	signoff sim signoff/lane.toml lane --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := sel_mcml clk_last

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r $< -rd gds=$@

extract: layout
	for cell in $(DRAWN); do \
	  signoff extract -D merged= --to build/magic --out build/magic/$$cell signoff/$$cell.toml $$cell || exit 1; \
	  mkdir -p build/extracted; \
	  $(PYTHON) benches/merge_fingers.py build/magic/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

layout-plots: layout
	for cell in $(DRAWN); do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/$$cell.py \
	    -rd gds=build/layout/$$cell.gds -rd png=doc/img/layout_$$cell.png || exit 1; \
	done

signoff: setup extract
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; status=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last (exit $$status)"; exit 1;; esac; \
	done

test: pytest signoff

EYE_RUN ?= build/signoff/lane.sim.lane/spec/lane/tt

plots: setup
	$(PYTHON) -m model.channel --plot doc/img/channel_loss.png
	$(PYTHON) benches/plot_training.py --out doc/img/training.png
	$(PYTHON) benches/plot_eye.py $(EYE_RUN) --out doc/img/eye_tt.png \
	  --label "extracted selectors and clk_last, other blocks schematic; make lane at tt"

clean:
	rm -rf build
