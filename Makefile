PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup lane test pytest signoff plots clean

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lane: setup
	signoff sim signoff/lane.toml lane --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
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
	  --label "schematic, lane bench at tt from make lane (signoff sim signoff/lane.toml lane --corner tt)"

clean:
	rm -rf build
