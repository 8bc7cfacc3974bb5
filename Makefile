PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables rtl layout model model-records test signoff check run clean op crossings record-enc record-drift record-trim-noise plots flow
all: setup tables rtl layout model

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

model: build/model/kohstrip.osdi
build/model/kohstrip.osdi: model/kohstrip.va
	mkdir -p build/model
	openvaf $< -o $@

# outside CI: the model bench at tt for the card, then the model's long records
model-records: all
	signoff sim signoff/kohstrip.toml model --corner tt
	$(PYTHON) bench/model_records.py --card build/signoff/kohstrip.sim.model/spec/model/tt/kohstrip_model.card --out build/model_records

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

flow:
	flow/run.sh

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

STRIPS := 1p,2p,5p,10p,20p,30p

# transistors at tt, from .noise, too long for CI
record-enc: all
	mkdir -p build/records
	signoff sim signoff/kohstrip.toml noise --corner tt --at cdet=$(STRIPS) --out build/records/enc 2>&1 | tee build/records/enc.txt
	grep -h "enc [0-9.]* e- rms" build/records/enc/spec/noise/*/command.log | sort -k2n

# polarity stage and shaper, then the csa step and the whole channel, at a held code, schematic,
# each process corner with its own passives
record-drift:
	mkdir -p build/records
	for process in tt ss ff; do \
	  mkdir -p build/drift_$$process; \
	  $(PYTHON) bench/blocks/corner.py $$process > build/drift_$$process/corner.spice || exit 1; \
	  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/drift_$$process/.spiceinit; \
	  (cd build/drift_$$process && ngspice -b ../../bench/blocks/shaper.spice > shaper.log 2>&1) || exit 1; \
	  grep " V: polarity gain -" build/drift_$$process/shaper.log | sed "s/^/$$process /" || exit 1; \
	done > build/records/drift.txt
	for process in tt ss ff; do \
	  (cd build/drift_$$process && ngspice -b ../../bench/blocks/channel_drift.spice > channel_drift.log 2>&1) || exit 1; \
	  grep " V: csa step" build/drift_$$process/channel_drift.log | sed "s/^/$$process /" || exit 1; \
	done > build/records/channel_drift.txt
	cat build/records/drift.txt build/records/channel_drift.txt
	[ $$(wc -l < build/records/drift.txt) = 27 ]
	[ $$(wc -l < build/records/channel_drift.txt) = 27 ]

# noisy trims of the logic bench at the ENC of 10 and 30 pF strips (make record-enc, tt), 1000 seeded trials each
TRIM_NOISE := 10p:674.8 30p:1612.0
record-trim-noise:
	mkdir -p build/records build/trim_noise
	for point in $(TRIM_NOISE); do \
	  strip=$${point%%:*}; enc=$${point##*:}; \
	  iverilog -g2012 -Wall -Pkohstrip_trim_tb.ENC_E=$$enc -Pkohstrip_trim_tb.TRIALS=1000 -o build/trim_noise/$$strip.vvp rtl/kohstrip_trim.sv bench/logic/trim_tb.sv || exit 1; \
	  (cd build/trim_noise && vvp -n $$strip.vvp > $$strip.log) & \
	done; wait
	for point in $(TRIM_NOISE); do \
	  strip=$${point%%:*}; \
	  grep -q "^failures = 0" build/trim_noise/$$strip.log || { echo "$$strip: the logic bench failed" >&2; exit 1; }; \
	  grep -E "^(noisy trims|code error|misses|V0 from|gain after|noisy trim error)" build/trim_noise/$$strip.log | sed "s/^/$$strip /"; \
	done > build/records/trim_noise.txt
	cat build/records/trim_noise.txt

# from the last signoff run and the records
plots:
	$(PYTHON) doc/plots.py --run build/signoff/kohstrip --records build/records --out doc

clean:
	rm -rf build
