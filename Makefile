# PAUDEM: build, simulate and check.
#
#   make main                              the modulator at typical: codes and tracking error, with
#                                          the simulated clock every 32 clocks while it runs
#   make sim BENCH=ota_loop CORNER=slow_cold  one bench at one corner
#   make check                             what CI runs: the project's tests, then signoff whole
#   make gds                               the flash array's layout, build/gds/flash.gds
#   make pilot                             the timed 32-clock modulator pilot at slow_cold
#   make rtl                               the Icarus model of the DEM generator
#   make logic                             the DEM generator's self-checking bench and reset test
#   make flow                              the DEM generator through the stock ORFS flow, build/flow/dem_flow
#   make sweeps, make crossings            the design review's runs and the crossings, outside CI
#   make threshold-corners [JOBS=N]        the threshold bench's 30 samples at slow_cold and fast_hot
#   make model-sweeps MODEL_PARAMS=FILE    the model's level, DEM-drop and overload sweeps, outside CI
#   make model-plots MODEL_PARAMS=FILE     the model's plots in doc/

SHELL := /bin/bash
CONFIG := signoff/paudem.toml
BENCHES := comparator_delay comparator_threshold ota_loop ota_cmfb ota_startup modulator model agreement
CORNERS := typical slow_cold fast_hot
BENCH ?= modulator
CORNER ?= typical
PYTHON ?= python3

.PHONY: main sim check test signoff rtl logic flow gds pilot sweeps crossings threshold-corners \
  model-sweeps model-plots clean

# the run's log is followed for the co-simulation's progress lines
main: rtl gds
	@signoff sim $(CONFIG) modulator --corner typical --out build/main & pid=$$!; \
	  tail -F -n +1 --pid=$$pid build/main/spec/modulator/typical/run.log 2>/dev/null \
	  | grep --line-buffered '^modulator: clock'; wait $$pid

sim: rtl gds
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) \
	  echo "make sim: no bench '$(BENCH)'; the benches are: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) \
	  echo "make sim: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# both configurations are judged even when the first fails; the array's own, short, runs beside
# the top's long runs; one job more than the cores, so that each of the top's three planted
# faults reruns its bench on a third of them (the model's fault alone reruns nine model runs)
signoff: rtl gds
	signoff run signoff/flash.toml > build/signoff-flash.log 2>&1 & flash=$$!; \
	  status=0; signoff run $(CONFIG) -j $$(( $$(nproc) + 1 )) || status=$$?; \
	  wait $$flash || status=$$?; cat build/signoff-flash.log; exit $$status

# The DEM generator as Icarus compiles it for ngspice's d_cosim (simulation="ivlng"), inside the
# bench's wrapper that reports progress.
rtl: build/rtl/dem_cosim.vvp

build/rtl/dem_cosim.vvp: rtl/dem_gen.sv benches/dem_cosim_top.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s dem_cosim_top -o $@ $^

# the bench compiles the RTL with its testbenches itself
logic: gds
	signoff sim $(CONFIG) dem_logic --corner typical

# The DEM generator through the stock ORFS flow on ihp-sg13g2 (flow/dem_flow.py): violations and
# the worst slack of the slow and fast corners.
flow:
	$(PYTHON) flow/dem_flow.py

# The flash array drawn from the kit's PCells (KLayout's Python).
gds: build/gds/flash.gds

build/gds/flash.gds: layout/flash.py
	$(PYTHON_EXE) layout/flash.py $@

# A 32-clock run of the modulator at slow_cold, timed; too short for the tracking measurement, so
# its figures are not judged.
pilot: rtl gds
	@start=$$(date +%s); signoff sim $(CONFIG) modulator --corner slow_cold --at clocks=32 \
	  --out build/pilot; end=$$(date +%s); echo "pilot: 32 clocks at slow_cold took $$((end - start)) s;" \
	  "288 clocks extrapolate to $$(( (end - start) * 288 / 32 )) s"

# The design review's runs outside CI (doc/sweeps.rst records their results).
# R4: each OTA's bias at -10 % and +10 %, at the two extreme corners.
# R6: the modulator with VCM (input and OTA1 common mode) 25 mV high, at slow_cold.
# R7: the modulator at -3 dBFS and 0 dBFS (0.566 V and 0.8 V peak) at slow_cold.
# R2, R7, R13: the model bench at every corner and sample, then the model's sweeps and plots on
# the run with the lowest SNDR.
sweeps: rtl gds
	signoff sim $(CONFIG) ota_loop --corner slow_cold --at ibias=9u,11u --out build/sweeps/ibias_slow_cold
	signoff sim $(CONFIG) ota_loop --corner fast_hot --at ibias=9u,11u --out build/sweeps/ibias_fast_hot
	signoff sim $(CONFIG) modulator --corner slow_cold --at vcm_shift=0.025 --out build/sweeps/vcm_shift
	signoff sim $(CONFIG) modulator --corner slow_cold --at amp=0.566,0.8 --out build/sweeps/overload
	signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot --samples 3 -j 3 --out build/sweeps/model
	$(MAKE) model-sweeps model-plots \
	  MODEL_PARAMS=$$($(PYTHON) model/sweeps.py worst build/sweeps/model/spec/model/*)

# The crossings of the specification's ranges (sweeps/crossings.toml): slow and hot, fast and hot
# at the lowest supply, slow transistors with fast passives, fast transistors
# with slow passives; each block's short benches at each.
CROSSINGS := slow_hot,fast_hot_low,slow_cold_bcs,fast_hot_wcs
crossings: rtl gds
	signoff sim sweeps/crossings.toml ota_loop ota_cmfb ota_startup comparator_delay \
	  --corner $(CROSSINGS) -j 2 --out build/sweeps/crossings

# The threshold bench's 30 fixed-seed samples at the two extreme corners, on the extracted array,
# outside CI (doc/sweeps.rst): CI takes its samples at typical.
JOBS ?= 2
threshold-corners: rtl gds
	signoff sim $(CONFIG) comparator_threshold --corner slow_cold,fast_hot --samples 30 -j $(JOBS) \
	  --out build/sweeps/threshold_corners

# The real-number model's sweeps (design review R2, R7, R13), outside CI. MODEL_PARAMS: a params
# file from a block run; by default the ideal loop with drawn offsets (raw sigma 5 mV), 0.6 V
# swings and 100 uV of input noise a sample.
MODEL_DIR := build/model-sweeps
MODEL_PARAMS ?= $(MODEL_DIR)/synthetic.params

$(MODEL_DIR)/synthetic.params: model/ideal.params model/model.py
	@mkdir -p $(@D)
	$(PYTHON) model/model.py synthetic $< $@ 5e-3 0.6 100e-6

model-sweeps: $(MODEL_PARAMS)
	@mkdir -p $(MODEL_DIR)
	set -o pipefail; $(PYTHON) model/sweeps.py level $(MODEL_PARAMS) $(MODEL_DIR) | tee $(MODEL_DIR)/level.txt
	set -o pipefail; $(PYTHON) model/sweeps.py drop $(MODEL_PARAMS) $(MODEL_DIR) | tee $(MODEL_DIR)/drop.txt
	set -o pipefail; $(PYTHON) model/sweeps.py overload $(MODEL_PARAMS) $(MODEL_DIR) | tee $(MODEL_DIR)/overload.txt

model-plots: $(MODEL_PARAMS)
	$(PYTHON) doc/plot_model.py spectrum $(MODEL_PARAMS) $(MODEL_DIR) doc/model_spectrum.png
	$(PYTHON) doc/plot_model.py level $(MODEL_DIR)/level.txt doc/model_sndr_level.png

clean:
	rm -rf build
