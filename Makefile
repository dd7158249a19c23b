# Rebrail: build, main job and tests. Run from the project's root.
#   make setup   installs what the project uses (pip: numpy, scipy, matplotlib)
#   make demo    the main job: the channel at 10 mW and 80 mW at tt, THD, output DC
#                of each mode, and build/demo/waveforms.png
#   make test    the controller's own test and the whole sign-off (signoff run)
#   make rtl     the controller for d_cosim (build/rtl/controller.vvp)
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/rebrail.toml

.PHONY: setup demo test signoff lock clean
include rtl/rtl.mk

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

demo: rtl
	signoff sim $(CONFIG) thd10 thd80 --corner tt
	$(PYTHON) benches/plot_demo.py build/signoff/rebrail.sim.thd10+thd80/spec/thd10/tt/tone.dat \
	  build/signoff/rebrail.sim.thd10+thd80/spec/thd80/tt/tone.dat build/demo/waveforms.png

lock:
	signoff lock

test: rtl test-rtl
	bash tests/run_signoff.sh $(CONFIG) $(JOBS)

clean:
	rm -rf build spec
