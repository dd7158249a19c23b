# docs/datasheet.mk: the datasheet's curves and measured statements (included by the root
# Makefile, as rtl/rtl.mk is; run from the root). CI does not run them.
#   make datasheet   the benches of signoff/curves.toml at tt (signoff sim, -j $(CURVES_JOBS)),
#                    each group into its own run folder $(CURVES_RUNS).GROUP, then docs/curves.py,
#                    which writes docs/thd_power.png, docs/thd_frequency.png, docs/efficiency.png
#                    and docs/mode_change.png (generated; committed with their generator), prints
#                    the run folders that each PNG read and the measured statements, and writes
#                    $(CURVES_FIGURES) (every figure with its run folder)
#                    The Verilog-A model's efficiency curve on docs/efficiency.png: the bench
#                    model of signoff/rebrail.toml at tt (its block runs give the model's
#                    parameters, model_params.txt), then docs/model_curve.py runs the model at
#                    the same levels as thd_pwr ($(MODEL_CSV))
# About 20 minutes on 3 cores (19 min wall and 47 min of CPU, 2026-12-22): thd_pwr 11 runs of
# 1 to 2 minutes, thd_freq 8 of about 1, the host's VCM 8 short ones, thresh, idle and psrr one
# each, psrr 30 mismatch samples of about 1 minute.

CURVES_CONFIG  := signoff/curves.toml
CURVES_JOBS    ?= 3
CURVES_RUNS    := build/signoff/curves
CURVES_FIGURES := build/datasheet/curves_figures.csv
CURVES_OPTS     = --corner tt -j $(CURVES_JOBS)
MODEL_RUN      := $(CURVES_RUNS).model
MODEL_CSV      := build/datasheet/model_curve.csv

# curve 1 (and 3, 4): the peak of u at the source, V; P = upk^2 W into 8 ohm:
# 1, 2, 5, 10, 20, 40 and 55 mW on the low rail; 70, 80, 150 and 300 mW expanded on the high rail
# (thd_point.py refuses a level within 10 mV of the 250 mV threshold)
CURVES_UPK := 0.031623,0.044721,0.070711,0.1,0.141421,0.2,0.234521,0.264575,0.282843,0.387298,0.547723
# curve 2: Hz, 10 mW
CURVES_F   := 20,50,100,300,1000,3000,10000,20000

.PHONY: datasheet

datasheet: rtl layout model
	signoff sim $(CURVES_CONFIG) thd_pwr $(CURVES_OPTS) --at upk=$(CURVES_UPK) --out $(CURVES_RUNS).thd_pwr
	signoff sim $(CURVES_CONFIG) thd_freq $(CURVES_OPTS) --at f=$(CURVES_F) --out $(CURVES_RUNS).thd_freq
	signoff sim $(CURVES_CONFIG) vcm_thresh vcm_modes $(CURVES_OPTS) --at vdd=3.0,3.6 --at vcm_half=0,1 --out $(CURVES_RUNS).vcm
	signoff sim $(CURVES_CONFIG) thresh idle psrr $(CURVES_OPTS) --out $(CURVES_RUNS).op
	signoff sim $(CURVES_CONFIG) psrr $(CURVES_OPTS) --samples 30 --out $(CURVES_RUNS).psrr_mm
	signoff sim signoff/rebrail.toml model --corner tt --out $(MODEL_RUN)
	$(PYTHON) docs/model_curve.py $(MODEL_RUN)/spec/model/tt/model_params.txt \
	  build/datasheet/model_curve $(MODEL_CSV) $(CURVES_UPK)
	$(PYTHON) docs/curves.py --runs $(CURVES_RUNS) --out docs --figures $(CURVES_FIGURES) \
	  --model-csv $(MODEL_CSV)
