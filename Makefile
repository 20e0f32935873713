PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup lane ami ibis flow flow-plot layout extract layout-plots test pytest signoff plots datasheet clean

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lane: setup extract ami
	signoff sim signoff/lane.toml lane --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

AMI_DIR ?= build/ami

ami: $(AMI_DIR)/kld_tx.so

$(AMI_DIR)/kld_tx.so: ami/kld_tx.cpp
	mkdir -p $(AMI_DIR)
	g++ -std=c++17 -O2 -fPIC -shared -Wall -Wextra -o $@ $<

# the IBIS file, its AMI parameter file and the AMI library in one folder that a channel simulator
# loads as it is; the committed ibis/ holds only the two text files (tools/ibis.py --out ibis)
IBIS_DIR ?= build/ibis/kirlinedriver
IBIS_RUN ?= build/ibis/run

ibis: setup
	@if [ "$(abspath $(IBIS_DIR))" = "$(abspath ibis)" ]; then \
	  echo "make ibis builds a library into IBIS_DIR, so it must lie outside the committed ibis/"; exit 1; fi
	$(PYTHON) tools/ibis.py --out $(IBIS_DIR) --rundir $(IBIS_RUN)
	$(MAKE) ami AMI_DIR=$(IBIS_DIR)

# the logic through the stock OpenROAD flow into build/flow, and a picture of its routed layout
flow: setup
	$(PYTHON) benches/flow.py

flow-plot: setup
	$(PYTHON) benches/flow.py --plot doc/img/flow_kld_top.png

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
	  $(PYTHON) tools/merge_fingers.py build/magic/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

layout-plots: layout
	for cell in $(DRAWN); do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/$$cell.py \
	    -rd gds=build/layout/$$cell.gds -rd png=doc/img/layout_$$cell.png || exit 1; \
	done

signoff: setup extract ami
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; status=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last (exit $$status)"; exit 1;; esac; \
	done

# the views and the tables are made again from the clean run, into build/, and the committed
# copies are left alone
test: pytest signoff
	$(MAKE) ibis IBIS_DIR=build/ibis/kirlinedriver
	$(MAKE) datasheet DATASHEET_OUT=build/datasheet

EYE_RUN ?= build/signoff/lane.sim.lane/spec/lane/tt

plots: setup
	$(PYTHON) -m model.channel --plot doc/img/channel_loss.png
	$(PYTHON) tools/plot_training.py --out doc/img/training.png
	$(PYTHON) tools/plot_eye.py $(EYE_RUN) --out doc/img/eye_tt.png \
	  --label "extracted selectors and clk_last, other blocks schematic; make lane at tt"
	$(PYTHON) tools/plot_bathtub.py $(EYE_RUN) --out doc/img/bathtub_tt.png \
	  --label "top: extracted selectors and clk_last, other blocks schematic; bottom: model; make lane at tt"

# the tables of the datasheet and the README from the runs in build/signoff
DATASHEET_RUN ?= the signoff runs of commit $(shell git rev-parse --short HEAD 2>/dev/null)
DATASHEET_OUT ?=

datasheet: setup
	$(PYTHON) tools/datasheet.py doc/datasheet.md README.md --run "$(DATASHEET_RUN)" \
	  $(if $(DATASHEET_OUT),--out $(DATASHEET_OUT))

clean:
	rm -rf build
