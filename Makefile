# rajah-filter

PYTHON ?= python3
# the Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/rajah.toml
OPAMP_CONFIG := signoff/so_opamp.toml

.PHONY: all layout extract response unit test signoff caps crossings clean sweeps offset-sigma offset-groups cm-mismatch \
	loop-mismatch held-offset-caps settle-trim-codes margin-budget cm-groups cm-coupling

all: test

# filter's main job at typical: step and 5 kHz tone
response: extract
	signoff sim $(CONFIG) response --corner tt

# drawn op-amp, written into build/ and never committed
layout:
	$(KLAYOUT_PYTHON) layout/so_opamp.py build/layout/so_opamp.gds

# extracted op-amp for the filter's benches, fingers merged as in the schematic
# The pair's own well sits on tsrc, about 0.75 V over the substrate in the on phase at tt.
WELL_BIAS := 0.75
extract: layout
	signoff extract $(OPAMP_CONFIG) so_opamp -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/so_opamp.spice spice/so_opamp.sp build/layout/so_opamp.merged.spice
	$(PYTHON) tools/well_cap.py build/layout/so_opamp.wells build/layout/so_opamp.merged.spice $(WELL_BIAS)

# measurement code
unit:
	$(PYTHON) -m pytest -q tests

# unit tests, then every sign-off check
test: unit signoff

signoff: extract
	signoff run $(OPAMP_CONFIG)
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

# regenerate the capacitor arrays
caps:
	$(PYTHON) tools/caps.py

# Sweeps outside CI
# Each target leaves its runs under build/sweeps and its record in doc/. Override the counts for a short
# trial, for example make offset-groups OFFSET_GROUP_SAMPLES=2.
SWEEPS := sweeps/sweeps.toml
SWEEP_OUT := build/sweeps
SIM_JOBS ?= 2
NETLISTS ?= spice
TIME := /usr/bin/time -f "cpu %U %S"

# signoff sim exits 1 when a row misses or a run fails, and 2 on a configuration error. A miss is a result
# here, so status 1 goes on to the record step, which fails on any run that printed no figures.
MISSES_ALLOWED = || [ $$? -eq 1 ] || exit 1

# seed bases; signoff numbers a run's samples BASE*10000 + 1, 2, and so on
SEED_OFFSET_GROUPS := 41
SEED_CM_MISMATCH := 42
SEED_LOOP_PILOT := 43
SEED_LOOP_MISMATCH := 44
SEED_CM_GROUPS := 45
SEED_OFFSET_SIGMA := 46
CAP_DRIFT_SEEDS ?= 1 2 3 4 5 6 7 8 9 10 11 12

# trim bench at tt, 1.1 V, 27 C on the extracted op-amp, about 80 s of CPU a draw
OFFSET_SIGMA_SAMPLES ?= 60
OFFSET_GROUP_SAMPLES ?= 20
# settle and startup, about 460 s of CPU a seed at each point
CM_SAMPLES ?= 20
CM_POINTS ?= slow_cold:0.95:0 fast_hot:1.3:70
LOOP_PILOT_SAMPLES ?= 20
LOOP_SAMPLES ?= 200
# 25 filter transients of 10 cycles a sample, about 16 minutes of one core at ss, 0.95 V, 0 C, so 4 samples
# take about 32 minutes on 2 cores
CM_GROUP_SAMPLES ?= 4

sweeps: offset-sigma offset-groups cm-groups cm-coupling cm-mismatch loop-mismatch held-offset-caps settle-trim-codes crossings \
	margin-budget

OFFSET_SIGMA_RUN = signoff sim $(CONFIG) trim --corner tt --at vdd=1.1 --at temp=27 --samples $(OFFSET_SIGMA_SAMPLES) \
	--seed $(SEED_OFFSET_SIGMA) -j $(SIM_JOBS) --out $(SWEEP_OUT)/offset-sigma

offset-sigma: extract
	$(OFFSET_SIGMA_RUN) $(MISSES_ALLOWED)
	$(PYTHON) -m sweeps.plan offset-sigma $(SWEEP_OUT)/offset-sigma --command '$(strip $(OFFSET_SIGMA_RUN))'

OFFSET_GROUPS_RUN = signoff sim $(SWEEPS) offset_groups --corner tt --samples $(OFFSET_GROUP_SAMPLES) \
	--seed $(SEED_OFFSET_GROUPS) -D netlists=$(NETLISTS) --schematic -j $(SIM_JOBS) --out $(SWEEP_OUT)/offset-groups

offset-groups:
	$(OFFSET_GROUPS_RUN)
	$(PYTHON) -m sweeps.plan offset-groups $(SWEEP_OUT)/offset-groups --command '$(strip $(OFFSET_GROUPS_RUN))'

CM_GROUPS_RUN = signoff sim $(SWEEPS) cm_groups --corner slow_cold --samples $(CM_GROUP_SAMPLES) \
	--seed $(SEED_CM_GROUPS) -D netlists=$(NETLISTS) --schematic -j $(SIM_JOBS) --out $(SWEEP_OUT)/cm-groups

cm-groups:
	$(CM_GROUPS_RUN)
	$(PYTHON) -m sweeps.plan cm-groups $(SWEEP_OUT)/cm-groups --command '$(strip $(CM_GROUPS_RUN))'

CM_COUPLING_RUN = signoff sim $(SWEEPS) cm_coupling --corner fast_hot --at vdd=1.3 --at temp=70 \
	-D netlists=$(NETLISTS) --schematic -j $(SIM_JOBS) --out $(SWEEP_OUT)/cm-coupling

cm-coupling:
	$(CM_COUPLING_RUN)
	$(PYTHON) -m sweeps.plan cm-coupling $(SWEEP_OUT)/cm-coupling --command '$(strip $(CM_COUPLING_RUN))'

CM_RUN = for point in $(CM_POINTS); do set -- $$(echo $$point | tr : " "); for bench in settle startup; do \
	signoff sim $(SWEEPS) $$bench --corner $$1 --at vdd=$$2 --at temp=$$3 --samples $(CM_SAMPLES) \
	--seed $(SEED_CM_MISMATCH) -j $(SIM_JOBS) --out $(SWEEP_OUT)/cm-mismatch/$$bench/$$1 $(MISSES_ALLOWED); done; done

# A pilot runs fewer seeds at one point, for example make cm-mismatch CM_SAMPLES=4 CM_POINTS=slow_cold:0.95:0.
cm-mismatch: extract
	$(CM_RUN)
	$(PYTHON) -m sweeps.plan cm-mismatch $(SWEEP_OUT)/cm-mismatch --corners $(foreach point,$(CM_POINTS),$(firstword $(subst :, ,$(point)))) \
		--command '$(strip $(CM_RUN))'

LOOP_PILOT_RUN = for corner in tt slow_cold fast_cold fast_hot_low; do signoff sim $(SWEEPS) loop --corner $$corner \
	--samples $(LOOP_PILOT_SAMPLES) --seed $(SEED_LOOP_PILOT) -j $(SIM_JOBS) --out $(SWEEP_OUT)/loop-pilot/$$corner \
	$(MISSES_ALLOWED); done
LOOP_RUN = signoff sim $(SWEEPS) loop --corner $$corner --samples $(LOOP_SAMPLES) --seed $(SEED_LOOP_MISMATCH) \
	-j $(SIM_JOBS) --out $(SWEEP_OUT)/loop-mismatch $(MISSES_ALLOWED)

# The per-sample time is the main run's CPU over its runs: the samples and the four rows' points.
loop-mismatch: extract
	$(LOOP_PILOT_RUN)
	corner=$$($(PYTHON) -m sweeps.plan loop-point $(SWEEP_OUT)/loop-pilot) || exit 1; \
	$(TIME) -o $(SWEEP_OUT)/loop-mismatch.time $(LOOP_RUN)
	$(PYTHON) -m sweeps.plan loop-mismatch $(SWEEP_OUT)/loop-mismatch --pilot $(SWEEP_OUT)/loop-pilot \
		--seconds $$(awk '/^cpu/ {print ($$2 + $$3) / ($(LOOP_SAMPLES) + 4)}' $(SWEEP_OUT)/loop-mismatch.time) \
		--command '$(strip $(LOOP_PILOT_RUN)); $(strip $(LOOP_RUN))'

CAP_DRIFT_RUN = JOBS=$(SIM_JOBS) tools/cap_drift.sh $(SWEEP_OUT)/held-offset-caps $(CAP_DRIFT_SEEDS)

held-offset-caps:
	$(CAP_DRIFT_RUN)
	$(PYTHON) -m sweeps.plan held-offset-caps $(SWEEP_OUT)/held-offset-caps --command '$(strip $(CAP_DRIFT_RUN))'

SETTLE_CODES_RUN = for point in slow_cold:0.95:0 fast_hot:1.3:70; do set -- $$(echo $$point | tr : " "); \
	signoff sim $(SWEEPS) settle --corner $$1 --at vdd=$$2 --at temp=$$3 --at code=0,63 -j $(SIM_JOBS) \
	--out $(SWEEP_OUT)/settle-trim-codes/$$1 $(MISSES_ALLOWED); done

settle-trim-codes: extract
	$(SETTLE_CODES_RUN)
	$(PYTHON) -m sweeps.plan settle-trim-codes $(SWEEP_OUT)/settle-trim-codes --command '$(strip $(SETTLE_CODES_RUN))'

CROSSINGS_RUN = for point in slow_cold:0.95:0 fast_hot_low:0.95:70 ss_passives_bcs:1.1:27 ff_passives_wcs:1.1:27; do \
	set -- $$(echo $$point | tr : " "); signoff sim $(SWEEPS) clkgen trim_dac bias_op loop --corner $$1 \
	--at vdd=$$2 --at temp=$$3 -j $(SIM_JOBS) --out $(SWEEP_OUT)/crossings/$$1 $(MISSES_ALLOWED); done

crossings: extract
	$(CROSSINGS_RUN)
	$(PYTHON) -m sweeps.plan crossings $(SWEEP_OUT)/crossings --command '$(strip $(CROSSINGS_RUN))'

MARGIN_OUT := $(SWEEP_OUT)/margin-budget
MARGIN_CORNERS_RUN = for corner in tt ss ff; do signoff sim $(SWEEPS) loop --corner $$corner -D netlists=$(NETLISTS) \
	--schematic -j $(SIM_JOBS) --out $(MARGIN_OUT)/corners/$$corner $(MISSES_ALLOWED); done
MARGIN_LOADS_RUN = points=$$($(PYTHON) -m sweeps.plan margin-points $(MARGIN_OUT)/corners) || exit 1; \
	loads=$$($(PYTHON) -m sweeps.plan margin-loads $(MARGIN_OUT)/netlists --netlists $(NETLISTS)) || exit 1; \
	for point in $$points; do set -- $$(echo $$point | tr : " "); for load in $$loads; do \
	signoff sim $(SWEEPS) loop --corner $$1 --at vdd=$$2 --at temp=$$3 -D netlists=$(MARGIN_OUT)/netlists/$$load \
	--schematic -j $(SIM_JOBS) --out $(MARGIN_OUT)/loads/$$load/$$1_$$2_$$3 $(MISSES_ALLOWED); done; done

# Each op-amp runs at its own worst corner point with copies of the netlists that carry added capacitors.
margin-budget:
	$(MARGIN_CORNERS_RUN)
	$(MARGIN_LOADS_RUN)
	$(PYTHON) -m sweeps.plan margin-budget $(MARGIN_OUT)/loads --corner-runs $(MARGIN_OUT)/corners \
		--command '$(strip $(MARGIN_CORNERS_RUN)); $(strip $(MARGIN_LOADS_RUN))'

clean:
	rm -rf build
