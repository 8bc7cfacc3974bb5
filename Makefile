PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables rtl layout test signoff check run clean
all: setup tables rtl layout

setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

tables: build/gmid/.done
build/gmid/.done: sizing/gmid_tables.py
	$(PYTHON) sizing/gmid_tables.py --out build/gmid
	touch $@

rtl: build/rtl/kohstrip_trim.vvp build/rtl/reset_tb.vvp
build/rtl/kohstrip_trim.vvp: rtl/kohstrip_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/reset_tb.vvp: rtl/kohstrip_trim.sv bench/logic/reset_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

layout: build/layout/kohstrip_core.gds
build/layout/kohstrip_core.gds: layout/kohstrip_core.py spice/kohstrip_core.spice spice/kohstrip_csa.spice spice/kohstrip_krum.spice build/.setup
	$(PYTHON) layout/kohstrip_core.py

test: all
	$(PYTHON) -m pytest -q

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

run: all
	$(PYTHON) bench/main_job.py --out build/main

clean:
	rm -rf build
