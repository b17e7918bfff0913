# fumarole-clock: the project's commands. Run from the project's root.
# signoff (the project's sign-off command) runs every bench; only SIGNOFF PASS is signed off.

CONFIG  := signoff/fumarole.toml
CORNER  ?= tt
BLOCK   ?=
MISMATCH ?= 0
# Debian's python3 refuses packages outside a virtual environment (PEP 668), so every recipe runs
# with .venv first on PATH: the benches that signoff starts as `python3 ...` get it too.
VENV    := .venv
PACKAGES := numpy pytest matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON  ?= python3
# KLayout's Python module draws the layouts
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD   := build
# A recipe's pipe fails when signoff does (make loop pipes it through tee). Each bench and corner
# runs in a folder of its own, so two makes of one clone do not collide.
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: venv help check test signoff pending loop bench corners model phase_step noise layout draw datasheet \
        loop-behavioural count-gate vco-amp vwin-trip vctrl-mon lock-plot vco-plot logic

help:
	@echo "make loop CORNER=tt          the whole transistor loop: lock, power and spur"
	@echo "make bench BLOCK=vco CORNER=tt [MISMATCH=1]   one bench"
	@echo "make corners                 every bench at every corner (signoff run)"
	@echo "make check                   the test command of CI: pytest, signoff run, the pending list"
	@echo "make layout                  draw div3, sign it off alone and write build/extracted/div3.spice"
	@echo "make model CORNER=tt         the fitted loop model: bandwidth, phase margin, relock, phase step"
	@echo "make phase_step CORNER=tt    the model against the settle deck, 100 ps reference step"
	@echo "make noise CORNER=ss         the jitter budget (an estimate) by source"
	@echo "make loop-behavioural        the behavioural loop (design aid)"
	@echo "make count-gate CORNER=tt TEMP=27   the count gate frozen for three fb cycles (design aid)"
	@echo "make vwin-trip CORNER=tt TEMP=27    the window comparators' trip points (design aid)"
	@echo "make vctrl-mon CORNER=ff     the vctrl test point: leakage into vctrl and resistance (design aid)"
	@echo "make logic                   the logic's bench and reset test (Icarus)"

# The test command that .ci/run calls.
check: test pending signoff

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check $(PACKAGES)
	@touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# signoff gives each bench run one slot in the order of the rows, and the loop bench, the longest,
# comes after the 16 runs of vco, model, phase_step, noise and spur and the 120 duty samples. Its
# start waits for all but SIGNOFF_JOBS of those 136 runs to end. With four slots a core the short
# duty samples pass through 16 slots beside the long runs, and the loop bench started 10 minutes
# into signoff on 8 cores (33 with two a core); it raises its own priority, so the runs beside it
# share what it leaves. The benches' time-outs in signoff/fumarole.toml allow for the sharing.
SIGNOFF_JOBS ?= $(shell echo $$((4 * $$(nproc))))

# The drawing comes first: every bench that instances div3 simulates its extraction. The drawn
# block's own configuration runs beside the IP's, and its report follows the IP's.
signoff: venv draw
	@mkdir -p $(BUILD)
	@signoff run -j $$(nproc) signoff/div3.toml > $(BUILD)/signoff_div3.txt 2>&1 & drawn=$$!; \
	status=0; signoff run -j $(SIGNOFF_JOBS) $(CONFIG) || status=1; \
	wait $$drawn || status=1; cat $(BUILD)/signoff_div3.txt; exit $$status

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

loop: venv draw
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) loop --corner $(CORNER) --out $(BUILD)/signoff/loop_$(CORNER) | tee $(BUILD)/loop_$(CORNER).txt

logic: venv
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) logic --corner tt | tee $(BUILD)/logic.txt

bench:
	@test -n "$(BLOCK)" || { echo "make bench: name the bench, e.g. BLOCK=vco"; exit 2; }
	@grep -q '^name = "$(BLOCK)"' $(CONFIG) || { echo "make bench: no bench named '$(BLOCK)' in $(CONFIG); not built yet benches are listed in signoff/pending"; exit 2; }
	@$(MAKE) --no-print-directory venv draw
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER) --out $(BUILD)/signoff/$(BLOCK)_$(CORNER) $(if $(filter 1,$(MISMATCH)),--samples 20,)

corners: venv draw
	signoff run $(CONFIG)

# The fit, cold start and standby relock, then the phase step against the transistors.
model: venv draw
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/signoff/model_$(CORNER) | tee $(BUILD)/model_$(CORNER).txt
	$(MAKE) --no-print-directory phase_step CORNER=$(CORNER)

phase_step: venv draw
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) phase_step --corner $(CORNER) --out $(BUILD)/signoff/phase_step_$(CORNER) | tee $(BUILD)/phase_step_$(CORNER).txt

noise: venv draw
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) noise --corner $(CORNER) -j 1 --out $(BUILD)/signoff/noise_$(CORNER) | tee $(BUILD)/noise_$(CORNER).txt

draw:
	$(KLAYOUT_PYTHON) layout/div3.py

layout: draw
	signoff run signoff/div3.toml --out $(BUILD)/signoff/div3
	signoff extract signoff/div3.toml div3

datasheet:
	@echo "make datasheet: the datasheet is not built yet (pending: datasheet)"; exit 2

# A design-aid deck's folder $(1): the kit's OSDI models, and header.sp with corner $(3)'s models,
# its vdd, the temperature $(4) (27 C if none) and the project's files $(2).
MODELS_tt := mos_tt res_typ cap_typ hbt_typ dio_tt
MODELS_ss := mos_ss res_wcs cap_wcs hbt_wcs dio_ss
MODELS_ff := mos_ff res_bcs cap_bcs hbt_bcs dio_ff
VDD_tt := 1.2
VDD_ss := 1.14
VDD_ff := 1.26
VCC_tt := 2.5
VCC_ss := 2.375
VCC_ff := 2.625
define corner_folder
	@test -n "$(MODELS_$(3))" || { echo "make $@: no corner '$(3)' (tt, ss or ff)"; exit 2; }
	@mkdir -p $(1)
	@for f in $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done > $(1)/.spiceinit
	@echo "set num_threads=1" >> $(1)/.spiceinit
	@M=$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models; set -- $(MODELS_$(3)); { \
	  echo "* $(3) models, written by make $@"; \
	  echo ".lib $$M/cornerMOSlv.lib $$1"; echo ".lib $$M/cornerMOShv.lib $$1"; \
	  echo ".lib $$M/cornerRES.lib $$2"; echo ".lib $$M/cornerCAP.lib $$3"; \
	  echo ".lib $$M/cornerHBT.lib $$4"; echo ".lib $$M/cornerDIO.lib $$5"; \
	  echo ".option method=trap"; echo ".temp $(or $(4),27)"; echo ".param vdd=$(VDD_$(3)) vcc=$(VCC_$(3))"; \
	  for f in $(2); do echo ".include $(CURDIR)/$$f"; done; \
	  } > $(1)/header.sp
endef

SWAP ?= 0
loop-behavioural: venv
	$(call corner_folder,$(BUILD)/loop_behavioural_$(SWAP),cells/bias.sp cells/pfd.sp cells/cp.sp cells/lpf.sp,tt)
	sed 's/^.param swap=0/.param swap=$(SWAP)/' benches/loop_behavioural.sp > $(BUILD)/loop_behavioural_$(SWAP)/deck.sp
	cd $(BUILD)/loop_behavioural_$(SWAP) && SPICE_USERINIT_DIR=. ngspice -b deck.sp > run.log 2>&1
	SIGNOFF_DIR=$(BUILD)/loop_behavioural_$(SWAP) SIGNOFF_VDD=1.2 $(PYTHON) benches/loop_post.py --ratio 1

TEMP ?= 27
count-gate:
	$(call corner_folder,$(BUILD)/count_gate_$(CORNER)_$(TEMP),cells/tspc_div2.sp cells/tspc_div2q.sp cells/pfd.sp top/fbdiv.sp,$(CORNER),$(TEMP))
	cd $(BUILD)/count_gate_$(CORNER)_$(TEMP) && SPICE_USERINIT_DIR=. ngspice -b $(CURDIR)/benches/count_gate.sp > run.log 2>&1
	@grep -E "^(fb edge|fb_gated|t )" $(BUILD)/count_gate_$(CORNER)_$(TEMP)/run.log

vco-amp:
	$(call corner_folder,$(BUILD)/vco_amp_$(CORNER)_$(TEMP),cells/vco.sp cells/cml_div2.sp cells/div3.sp cells/bias.sp top/coil.sp,$(CORNER),$(TEMP))
	cd $(BUILD)/vco_amp_$(CORNER)_$(TEMP) && SPICE_USERINIT_DIR=. ngspice -b $(CURDIR)/benches/vco_amp.sp > run.log 2>&1
	@grep -E "^(vbn_cml |t |settled_|step |oo_)" $(BUILD)/vco_amp_$(CORNER)_$(TEMP)/run.log

vwin-trip:
	$(call corner_folder,$(BUILD)/vwin_trip_$(CORNER)_$(TEMP),cells/vwin.sp,$(CORNER),$(TEMP))
	cd $(BUILD)/vwin_trip_$(CORNER)_$(TEMP) && SPICE_USERINIT_DIR=. ngspice -b $(CURDIR)/benches/vwin_trip.sp > run.log 2>&1
	@grep -E "^trip " $(BUILD)/vwin_trip_$(CORNER)_$(TEMP)/run.log

vctrl-mon:
	$(call corner_folder,$(BUILD)/vctrl_mon_$(CORNER),top/fumarole.sp,$(CORNER))
	cd $(BUILD)/vctrl_mon_$(CORNER) && SPICE_USERINIT_DIR=. ngspice -b $(CURDIR)/benches/vctrl_mon.sp > run.log 2>&1
	@grep -E "^(leak|on)" $(BUILD)/vctrl_mon_$(CORNER)/run.log

lock-plot: venv
	$(PYTHON) doc/plots/plot_lock.py $(RUN) doc/plots/lock_tt.png
