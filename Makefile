PYTHON ?= python3
VENV := build/venv
VPYTHON := $(VENV)/bin/python
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install build rf test logic clean

all: rf

# INSTALL
install: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# BUILD
build: build/jiaseg_trim.vvp

build/jiaseg_trim.vvp: rtl/jiaseg_trim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# MAIN JOB
rf: install build
	signoff sim signoff/jiaseg.toml rf --corner tt

# CHECKS
test: install build
	$(VPYTHON) -m pytest -q tests
	status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

clean:
	rm -rf build
