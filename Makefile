PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables rtl layout test signoff check run clean op crossings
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

rtl: build/rtl/kohstrip_trim.vvp build/rtl/reset_tb.vvp build/rtl/trim_tb.vvp
build/rtl/kohstrip_trim.vvp: rtl/kohstrip_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/reset_tb.vvp: rtl/kohstrip_trim.sv bench/logic/reset_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/trim_tb.vvp: rtl/kohstrip_trim.sv bench/logic/trim_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

layout: build/layout/kohstrip_core.gds
build/layout/kohstrip_core.gds: layout/kohstrip_core.py spice/kohstrip_core.spice spice/kohstrip_csa.spice spice/kohstrip_krum.spice build/.setup
	$(PYTHON) layout/kohstrip_core.py

test: all
	$(PYTHON) -m pytest -q

# both configurations at once, because the channel's last corners leave cores idle for minutes
signoff: all
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status) & \
	done; wait
	failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff.log; \
	  [ "$$(cat build/$$name.signoff.status)" = 0 ] || failed=1; \
	done; exit $$failed

check: test signoff

run: all
	$(PYTHON) bench/main_job.py --out build/main

CORNERS := tt ss_cold ss_hot ff_cold
CROSSINGS := ff_hot_low ss_low_passives ff_high_passives tt

op: all
	mkdir -p build/op
	for corner in $(CORNERS); do \
	  signoff sim signoff/kohstrip.toml op --corner $$corner || exit 1; \
	  cp build/signoff/kohstrip.sim.op/spec/op/$$corner/command.log build/op/$$corner.txt; \
	done

crossings: all
	mkdir -p build/crossings
	for bench in loop shaper_loop pulse startup baseline op; do \
	  for corner in $(CROSSINGS); do \
	    signoff sim bench/crossings.toml $$bench --corner $$corner 2>&1 | tee -a build/crossings/summary.txt; \
	  done; \
	done

clean:
	rm -rf build
