# Rebrail: build, main job and tests. Run from the project's root.
#   make setup   installs what the project uses (pip: numpy, scipy, matplotlib, pytest)
#   make demo    the main job: the channel at 10 mW and 80 mW at tt, THD, output DC
#                of each mode, and build/demo/waveforms.png
#   make test    the measurement scripts' tests, the controller's own test, the mult check and
#                the whole sign-off (signoff run)
#   make test-measure  the tests of every script that turns a simulation into a figure
#                (tests/measure, pytest: no simulation)
#   make test-mult  every multi-unit device has mult = m (tests/check_mult.py)
#   make rtl     the controller for d_cosim (build/rtl/controller.vvp)
#   make model   the Verilog-A model, build/model/rebrail.osdi (OpenVAF; model/model.mk)
#   make datasheet  the datasheet's curves (docs/datasheet.mk; not run by CI)
#   make flow    the controller through OpenROAD's flow to sky130hd (flow/flow.mk: also
#                flow-report, flow-gatesim); the benches flow and gatesim run it in sign-off
#   make layout  the drawn processor, build/layout/processor.gds (layout/processor.py, run by
#                $PYTHON_EXE, the Python that has the klayout module)
#   make layout-png  docs/layout.png, the picture of the drawn processor (committed)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
JOBS ?= $(shell nproc)
CONFIG := signoff/rebrail.toml

.PHONY: setup demo test test-measure test-mult signoff lock clean layout layout-png
include rtl/rtl.mk
include flow/flow.mk
include model/model.mk
include docs/datasheet.mk

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

# the demo runs the tone deck of thd10 and thd80 at 10 mW and 80 mW from signoff/curves.toml
# (bench thd_pwr, the same deck with the level as a parameter, and no rows: `signoff sim` of
# signoff/rebrail.toml would exit 1 on a missed own row such as mode_departure, which is
# pending); a failed simulation or post script still stops it
demo: rtl layout
	signoff sim signoff/curves.toml thd_pwr --corner tt -j 2 --at upk=0.1,0.282843 --out build/demo/sim
	$(PYTHON) benches/plot_demo.py build/demo/sim/spec/thd_pwr/tt_upk_0.1/tone.dat \
	  build/demo/sim/spec/thd_pwr/tt_upk_0.282843/tone.dat build/demo/waveforms.png

lock:
	signoff lock

layout: build/layout/processor_sim.spice

build/layout/processor.gds: layout/processor.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/processor.py build/layout processor

# the netlist the benches simulate: Magic's extraction (signoff extract), parallel fingers merged
build/layout/processor_sim.spice: build/layout/processor.gds layout/merge_fingers.py $(wildcard cells/*.spice)
	signoff extract -D simnet= --out build/signoff/processor.extract signoff/processor.toml processor
	$(PYTHON) layout/merge_fingers.py build/extracted/processor.spice $@

layout-png: build/layout/processor.gds
	$(PYTHON_EXE) layout/png.py build/layout/processor.gds docs/layout.png

# every multi-unit device of the leaf cells and of the simulated extraction has mult = m
# (the kit's mismatch scales with 1/sqrt(l w mult); tests/check_mult.py)
LEAVES := bias preamp divider ladder comparator levelshift mux3 mux2 pa_ota pa_fb
test-mult: layout
	$(PYTHON) tests/check_mult.py $(LEAVES:%=cells/%.spice) build/layout/processor_sim.spice
	@# the check must find the device without mult in its test case
	@if $(PYTHON) tests/check_mult.py tests/cases/mult_missing.spice > build/mult_case.out; then \
	  cat build/mult_case.out; echo "test-mult: the device without mult in tests/cases was not found"; exit 1; \
	else echo "test-mult: tests/cases/mult_missing.spice: its device without mult found, as it must be"; fi

# the measurement scripts (benches/, flow/) on synthetic inputs with known answers, the worst
# of unequal values in both orders, and missing or garbled inputs that must stop them;
# pytest's exit fails the target on a failed test or on none collected, and tests/measure's
# conftest on none passed
test-measure:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests/measure

# the processor's sign-off (drc, lvs, pex: mostly one core each) runs beside the channel's,
# its output printed after it; either failing fails the target
test: test-measure rtl layout model test-rtl test-mult
	@mkdir -p build
	bash tests/run_signoff.sh signoff/processor.toml 2 > build/processor-signoff.out 2>&1 & pid=$$!; \
	bash tests/run_signoff.sh $(CONFIG) $(JOBS); rc=$$?; \
	wait $$pid; rp=$$?; \
	echo; echo "== signoff run signoff/processor.toml (beside the channel's run) =="; \
	cat build/processor-signoff.out; \
	echo "make test: channel sign-off step exit $$rc, processor sign-off step exit $$rp"; \
	[ $$rc -eq 0 ] && [ $$rp -eq 0 ]

clean:
	rm -rf build spec
