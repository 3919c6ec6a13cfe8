# lorikeet-rx build and sign-off

PYTHON ?= python3
CONFIG := signoff/lorikeet_rx.toml

.PHONY: all setup rtl gmid tests signoff check startup sp noise plots layout layout-png layout-rules
.PHONY: iref-late tracking mismatch-ss-cold mismatch-ff-hot crossings input-network clock-range iref-accuracy clean
.PHONY: model-iip3 model-calibration rc-check layout-antenna ground-sweep decap-ac draw-ss-hot-1304

all: rtl

# install the Python packages the scripts import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir \
	  numpy scikit-rf matplotlib pytest gdstk klayout

# compile the search for d_cosim
rtl: build/rtl/sar_cal.vvp

build/rtl/sar_cal.vvp: rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sar_cal.sv rtl/sar_cal_cosim.sv

# device tables and the M1 sizing table
gmid:
	$(PYTHON) tools/gmid.py

# unit tests of the measurement code and the logic
tests: setup rtl
	$(PYTHON) -m pytest -q tests

# the whole sign-off, every configuration
signoff: rtl layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

check: tests signoff

# single benches at the typical corner
startup: setup rtl layout
	signoff sim $(CONFIG) startup --corner tt --samples 0

sp noise: setup rtl layout
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# datasheet plots from the last signoff run
plots:
	$(PYTHON) tools/plot_datasheet.py

# runs outside CI, whose results are recorded in doc/design_review.rst
iref-late: rtl layout
	signoff sim $(CONFIG) startup_iref_late --corner tt --samples 0

# calibration at 1.08 V, then a step to 1.32 V with TRACK high and with it low
TRACKING_JOBS ?= 2

tracking: setup rtl layout
	signoff sim $(CONFIG) tracking tracking_frozen --corner tt,ss_cold --at vdd=1.08 --samples 0 \
	  -j $(TRACKING_JOBS) --out build/tracking
	$(PYTHON) tools/plot_tracking.py --tracking build/tracking/spec/tracking/tt_vdd_1.08/startup.dat \
	  --frozen build/tracking/spec/tracking_frozen/tt_vdd_1.08/startup.dat \
	  --title "make tracking at tt, extracted core, search co-simulated" --out doc/tracking.png

mismatch-ss-cold: rtl layout
	signoff sim $(CONFIG) startup --corner ss_cold --samples 10 -j 4 --out build/mismatch-ss-cold

mismatch-ff-hot: rtl layout
	signoff sim $(CONFIG) startup --corner ff_hot --samples 10 -j 4 --out build/mismatch-ff-hot

# the drawn core, built from the layout script, and its picture
layout: setup
	$(PYTHON) layout/lna_core.py

layout-png: layout
	$(PYTHON) tools/plot_layout.py

# own check of LU.b and the wide-line spacing on the drawn core
layout-rules: layout
	$(PYTHON) tools/layout_rules.py build/gds/lna_core.gds --cell lna_core

# the kit's antenna deck on the drawn core, one thread
layout-antenna: layout
	$(PYTHON) tools/antenna.py build/gds/lna_core.gds lna_core --out build/layout-antenna

# block testbenches at the crossings, written to doc/crossings.rst
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 2

crossings: setup rtl layout
	$(PYTHON) tools/crossings.py --out $(CROSSINGS_OUT) --jobs $(CROSSINGS_JOBS) \
	  --command "make crossings"

# conventional input network against the built one, recorded in doc/input_network.rst
input-network: setup rtl layout
	$(PYTHON) tools/input_network.py --out build/input_network --jobs 2

# the search through the stock OpenROAD flow, figures in doc/sar_flow.rst
.PHONY: flow
FLOW_OUT ?= build/flow

flow:
	$(PYTHON) flow/run_flow.py --out $(FLOW_OUT)

# the core with wire resistance against capacitance alone, outside CI, in doc/rc_check.rst
RC_JOBS ?= 2
RC_OUT ?= build/rc-check
RC_RUN := build/signoff/lna_core_rc
RC_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

rc-check: setup rtl layout
	mkdir -p $(RC_OUT)
	signoff run signoff/offline/lna_core_rc.toml -j $(RC_JOBS)
	signoff sim $(CONFIG) sp noise --corner $(RC_CORNERS) --samples 0 -j $(RC_JOBS) --out $(RC_OUT)/c
	$(PYTHON) tools/net_resistance.py $(RC_RUN)/netlists/lna_core.spice > $(RC_OUT)/net_resistance.txt
	$(PYTHON) tools/net_resistance.py --rst $(RC_RUN)/netlists/lna_core.spice > $(RC_OUT)/net_resistance.rst
	cat $(RC_OUT)/net_resistance.txt
	$(PYTHON) tools/rc_compare.py --c $(RC_OUT)/c --rc $(RC_RUN) --out $(RC_OUT)/compare.md

# the VDDRF decoupling's series capacitance and resistance at tt, outside CI, in doc/layout.rst
DECAP_OUT ?= build/decap-ac

decap-ac: layout
	rm -rf $(DECAP_OUT)
	signoff sim signoff/offline/decap_ac.toml decap_ac --corner tt --samples 0 --out $(DECAP_OUT)/c
	signoff sim signoff/offline/decap_ac_rc.toml decap_ac --corner tt --samples 0 --out $(DECAP_OUT)/rc

# two-tone IIP3 on the extracted core at tt, outside CI, recorded in doc/iip3.rst
.PHONY: iip3
iip3: setup rtl layout
	signoff sim signoff/offline/iip3.toml iip3 --corner tt --samples 0 --out build/iip3

# records on the Verilog-A model, in doc/model.rst
MODEL_JOBS ?= 3

model-iip3: setup rtl layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model-iip3/bench
	$(PYTHON) model/two_tone.py --params build/model-iip3/bench/spec/model/tt/model_params.spice \
	  --out build/model-iip3

model-calibration: setup rtl layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model-calibration/bench
	$(PYTHON) model/calibration.py --run build/model-calibration/bench/spec/model/tt \
	  --out build/model-calibration --jobs $(MODEL_JOBS)

clean:
	rm -rf build

# host conditions at tt, recorded in doc/datasheet.md
HOST_JOBS ?= 3

clock-range: rtl layout
	signoff sim $(CONFIG) startup --corner tt --samples 0 --at clock_period=125n,250n,500n \
	  -j $(HOST_JOBS) --out build/clock-range

iref-accuracy: rtl layout
	signoff sim $(CONFIG) startup --corner tt --samples 0 --at iref_final=144.75u,150u,155.25u \
	  -j $(HOST_JOBS) --out build/iref-accuracy

# K and S22 against the inductance of VSS with RFOUT's load on the board, recorded in doc/ground.rst
# The larger inductances miss the row on purpose, so each corner's exit status is ignored.
# ls_scale=1 keeps the Ls tolerance rows from tripling the sweep.
GROUND_JOBS ?= 3
GROUND_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
VSS_L ?= 0,100p,200p,300p,350p,400p,500p,700p,1n,1.5n,2n,3n

ground-sweep: setup rtl layout
	mkdir -p build/ground-sweep
	for corner in $(GROUND_CORNERS); do \
	  signoff sim $(CONFIG) sp_package --corner $$corner --samples 0 --at load_on_board=1 --at ls_scale=1 \
	    --at vss_l=$(VSS_L) -j $(GROUND_JOBS) --out build/ground-sweep/$$corner || true; \
	done 2>&1 | tee build/ground-sweep/sweep.log
	grep -o 'sp_package .*vss_l=[^:]*\|s22_max_db=[^,]*\|k_min=[^,]*' build/ground-sweep/sweep.log \
	  | paste - - - > build/ground-sweep/k_s22.txt
	cat build/ground-sweep/k_s22.txt

# one mismatch draw of the start-up bench, outside CI, recorded in doc/failures.rst
# signoff numbers sample k of --seed S as seed S*10000 + k, so tools/draw.py
# runs signoff's own sample deck with the seed set.
draw-ss-hot-1304: rtl layout
	$(PYTHON) tools/draw.py --corner ss_hot --seed 1304 --out build/draw-ss-hot-1304
