# ==========================================================================
# Makefile                fagusdelta build, tests and sign-off
# ==========================================================================
PYTHON  ?= python3
CONFIG  := signoff/fagusdelta.toml
CORNER  ?= typical

.PHONY: all deps test layout signoff sim gmid crossings stepcheck agreement-fast long-record speedchange speedhold decimator decimator-cases transistor-bits flow clean

all: test

# ---- Pinned Python packages -----------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- Tests of the project's own code ----------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

# ---- The drawn integrator core ----------------------------------------------------------
layout: build/gds/integrator.gds

build/gds/integrator.gds: layout/integrator.py deps
	mkdir -p build/gds
	$(PYTHON) layout/integrator.py $@

doc/plots/integrator_layout.png: build/gds/integrator.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

# ---- Sign-off over every corner -----------------------------------------------------
signoff: deps layout
	signoff run signoff/integrator.toml
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml

# ---- One bench at one corner while designing: make sim BENCH=amp CORNER=slow_cold ----
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- Device tables behind the amplifier sizes -----------------------------------------
gmid:
	$(PYTHON) benches/gmid/gmid_tables.py --run-dir build/gmid --plot doc/plots/gmid_tables.png

# ---- Short benches and the whole modulator at the crossings, outside CI ----------------
CROSSINGS := ss_hot,ff_hot_low,ff_cold_low,sf_hot,fs_hot,tt_passives_slow,tt_passives_fast
SHORT     := amp loop comparator vinv_startup integrator_step

crossings: deps layout
	mkdir -p build/crossings
	for bench in $(SHORT); do \
	    signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) --at speed=0,1 \
	        --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || echo "$$bench: failed to run"; \
	done
	signoff sim signoff/crossings.toml modulator --corner $(CROSSINGS) --at speed=0,1 --at dc_input=0.25 \
	    --out build/crossings/modulator > build/crossings/modulator.log 2>&1 || echo "modulator: failed to run"
	grep -h "^[a-z_]* [a-z_]* speed" build/crossings/*.log

# ---- Whole circuit at the sign-off step, half and a quarter of it, outside CI -------------
# make stepcheck CORNER=slow_cold STEPS=100 tries another largest step
stepcheck: layout
	signoff sim benches/stepcheck/stepcheck.toml stepcheck --corner $(CORNER) --at speed=0,1 --at dc_input=0.25 \
	    $(if $(STEPS),--at steps=$(STEPS)) --out build/stepcheck

# ---- Whole circuit with the speed pin raised and lowered mid-record, outside CI ----------
speedchange: layout
	signoff sim benches/speedchange/speedchange.toml speedchange --corner typical --at dc_input=0.25 --out build/speedchange

# ---- Held levels of the speed flip-flop at its slow and hot corners, outside CI ----------
speedhold: layout
	signoff sim benches/speedchange/speedchange.toml speed_hold --corner typical,slow_cold,fast_hot,fs_hot,ff_hot_low -j 2 --out build/speedhold

# ---- Model against transistors in fast mode, outside CI -----------------------------------
agreement-fast: layout
	signoff sim benches/agreement_fast/agreement_fast.toml agreement --corner typical,slow_cold,fast_hot \
	    --at speed=1 --at dc_input=-0.8,-0.4,0,0.4,0.8 -j 2 --out build/agreement_fast

# ---- Long sine record on transistors against the noiseless model, outside CI ------------
long-record: layout
	signoff sim benches/long_record/long_record.toml long_record --corner typical --out build/long_record

# ---- Decimator testbench in Icarus -------------------------------------------------------
decimator:
	$(PYTHON) tb/run_decimator.py

decimator-cases:
	$(PYTHON) tb/make_cases.py

# ---- Bitstream of one whole-circuit run for the decimator cases, outside CI ------------
transistor-bits: layout
	$(PYTHON) tb/transistor_bits.py
	$(PYTHON) tb/make_cases.py

# ---- Decimator through ORFS, slack at the slow and fast corners ----------------------
flow:
	$(PYTHON) flow/run_flow.py

clean:
	rm -rf build
