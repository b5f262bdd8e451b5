# ==============================================================================
# Makefile                       build and check targets of the Olovar IP
# ==============================================================================

ROOT     := $(abspath .)
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif
KIT      := $(PDK_ROOT)/sky130A
PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

COSIM    := build/cosim

.PHONY: all cosim cosim-example rtl-test lock check test records signoff plots divider-full vco-table group-table clean crossings

all: cosim

# ------------------------------------------------------------------------------
# Co-simulation image for ngspice's d_cosim
# ------------------------------------------------------------------------------

cosim: $(COSIM)/mash11_cosim.vvp

$(COSIM)/mash11_cosim.vvp: rtl/mash11.sv benches/mash11_cosim.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# The example deck is run as signoff would run it: $ROOT replaced and the
# corner's models, vdd and temperature placed after the title line.
cosim-example: $(COSIM)/mash11_cosim.vvp
	printf '%s\n' \
	    '.lib $(KIT)/libs.tech/combined/sky130.lib.spice tt' \
	    '.include $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' \
	    '.temp 27' '.param vdd=1.8' > $(COSIM)/header.sp
	cp $(KIT)/libs.tech/combined/spinit $(COSIM)/.spiceinit
	sed -e 's|$$ROOT|$(ROOT)|g' -e '1r $(COSIM)/header.sp' \
	    benches/cosim_example.sp > $(COSIM)/cosim_example.sp
	cd $(COSIM) && $(NGSPICE) -b cosim_example.sp > cosim_example.log 2>&1 \
	    || { tail -20 cosim_example.log; exit 1; }
	grep '^wall_s' $(COSIM)/cosim_example.log
	$(PYTHON) tb/cosim_check.py $(COSIM)/cosim_example.txt

# ------------------------------------------------------------------------------
# Modulator RTL
# ------------------------------------------------------------------------------

# The test compiles tb/mash11_tb.sv with iverilog itself, in a scratch folder
rtl-test:
	$(PYTHON) -m pytest -q tests/test_mash.py

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Main job: the closed loop at the typical corner. signoff sim exits non-zero
# while any row of the loop bench misses, so the verdict is taken from the
# lock_typical figure that it leaves in values.csv, and a missing or garbled
# figure fails.
LOCK_OUT := build/lock

lock: cosim
	@rm -rf $(LOCK_OUT)
	-signoff sim signoff/olovar.toml loop --corner tt --out $(LOCK_OUT)
	@echo "---- loop rows at tt ($(LOCK_OUT)/spec/table.md)"; \
	cat $(LOCK_OUT)/spec/table.md 2>/dev/null || echo "no table"; \
	echo "---- rows of the loop bench still open"; \
	grep -E '^olovar:spec:(lock_typical|lock_corners|model_agreement|power) ' signoff/pending || echo "none"; \
	awk -F, '$$1 == "lock_typical" && $$2 == "tt" { rows++; value = $$3 } \
	    END { if (rows != 1 || value !~ /^[0-9.eE+-]+$$/) { print "lock_typical: no readable figure in $(LOCK_OUT)/spec/values.csv"; exit 1 } \
	          print "lock_typical: locked = " value; exit (value + 0 == 1 ? 0 : 1) }' \
	    $(LOCK_OUT)/spec/values.csv

# Datasheet plots, drawn from the run folders that signoff sim leaves at tt
# The tuning plot comes from the recorded sweep's folder at tt, because the
# sign-off vco bench runs only the ends of each band.
plots: cosim
	OLOVAR_JOBS=$${OLOVAR_JOBS:-2} signoff sim signoff/olovar.toml vco_full --corner tt -j 1 \
	    --out $(VCO_TABLE)/tt
	signoff sim signoff/olovar.toml loop --corner tt --out build/plots/loop
	signoff sim signoff/olovar.toml model --corner tt --samples 0 --out build/plots/model
	$(PYTHON) doc/plots/draw.py tuning $(VCO_TABLE)/tt/spec/vco_full/tt/points doc/plots/tuning_tt.png \
	    --title "$$(printf 'Oscillator tuning at tt (schematic), run: signoff sim signoff/olovar.toml vco_full --corner tt\nsolid: group 0 at five points from 0.4 to 1.3 V; dotted: every group of the bands that can lock')"
	$(PYTHON) doc/plots/draw.py lock build/plots/loop/spec/loop/tt doc/plots/lock_tt.png \
	    --title "$$(printf 'Settling run at tt, 0.5%% off in frequency and 1.5 ns off in phase (schematic)\nrun: signoff sim signoff/olovar.toml loop --corner tt')"
	$(PYTHON) doc/plots/draw.py noise build/plots/model/spec/model/tt doc/plots/noise_tt.png \
	    --title "$$(printf 'Output phase noise by source at tt, N = 30.5 + 2^-12 (model, estimate)\nrun: signoff sim signoff/olovar.toml model --corner tt')"

test: cosim
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the open list is printed whatever the
# verdict, so a failing run still shows what stands pending. signoff runs a
# bench on each core, and each bench keeps one simulation going (OLOVAR_JOBS),
# so no more simulations run than there are cores. With two a bench, sixteen
# full-chip runs shared 8 cores and each step took two to three times the CPU
# time that it takes alone.
SIGNOFF_JOBS ?= $(shell nproc)

signoff: export OLOVAR_JOBS ?= 1
signoff: cosim
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config -j $(SIGNOFF_JOBS) || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

# Benches that no row judges: the bias block's Icp * R1 and the behavioural
# loop reference, printed at every corner for the record.
CORNERS := tt ss_hot ff_cold
records: cosim
	for corner in $(CORNERS); do \
	    signoff sim signoff/olovar.toml bias --corner $$corner || exit 1; \
	    signoff sim signoff/olovar.toml reference --corner $$corner || exit 1; \
	done

# The test command of CI. Benches that no row judges (records, plots, the
# recorded sweeps) stay out of it, and its whole CPU time is printed last.
check: cosim
	@$(PYTHON) benches/timed.py "make check" $(MAKE) --no-print-directory test signoff

# The divider bench that the design review asks for, about 65 CPU-minutes a
# corner: a recorded sweep, not part of make check.
divider-full: cosim
	for corner in $(CORNERS); do \
	    signoff sim signoff/olovar.toml divider_full --corner $$corner \
	        --out build/divider-full/$$corner || exit 1; \
	done

# The oscillator's gain table and tuning curves (bench vco_full): five points
# a band, every group of the bands that can lock, the gain bands and the
# supply points, about 9 CPU-minutes a corner. A recorded sweep, not part of
# make check. VCO_CORNERS=tt runs one corner.
VCO_TABLE   := build/vco-table
VCO_CORNERS ?= $(CORNERS)
vco-table:
	for corner in $(VCO_CORNERS); do \
	    OLOVAR_JOBS=$${OLOVAR_JOBS:-2} signoff sim signoff/olovar.toml vco_full --corner $$corner -j 1 \
	        --out $(VCO_TABLE)/$$corner || exit 1; \
	done
	$(PYTHON) measure/vco_post.py table \
	    $(foreach corner,$(VCO_CORNERS),$(corner)=$(VCO_TABLE)/$(corner)/spec/vco_full/$(corner)/figures.txt) \
	    > $(VCO_TABLE)/table.txt || { rm -f $(VCO_TABLE)/table.txt; exit 1; }
	cat $(VCO_TABLE)/table.txt

# The logic bench's oscillator (tests/cases/logic_group_curves.toml): every
# band and group at the calibration's DAC voltages and a grid from 0.4 to
# 1.3 V, at each corner, about 25 CPU-minutes a corner. A recorded sweep,
# not part of make check; the table is committed with this target as its
# generator.
GROUP_TABLE := build/group-table
GROUP_CASES := tests/cases/logic_group_curves.toml
group-table:
	for corner in $(CORNERS); do \
	    OLOVAR_JOBS=$${OLOVAR_JOBS:-2} signoff sim signoff/olovar.toml vco_groups --corner $$corner -j 1 \
	        --out $(GROUP_TABLE)/$$corner || exit 1; \
	done
	$(PYTHON) tb/group_table.py $(GROUP_CASES) \
	    $(foreach corner,$(CORNERS),$(corner)=$(GROUP_TABLE)/$(corner)/spec/vco_groups/$(corner)/figures.txt)

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Corner crossings
# ------------------------------------------------------------------------------

# Each block's shortest bench at the crossings outside the three corners, run
# once and not in CI. A run is BENCH:CROSSING, or BENCH:CROSSING:TEMP where a
# passives crossing is taken at the ends of the temperature range rather than
# at its 27 C. Every run uses one signoff worker because the vco and divider
# benches already run two simulations at a time.
CROSS_CONFIG := build/crossings/olovar_crossings.toml
CROSS_RUNS   := \
    bias:ss_cold       bias:ff_hot_low    bias:ss_low_rc:-40,125 bias:ff_high_rc:-40,125 \
    vco_full:ss_cold   vco_full:ff_hot_low vco_full:ss_low_rc:-40,125 vco_full:ff_high_rc:-40,125 \
    pump:ss_cold       pump:ff_hot_low    pump:ss_low_rc:-40     pump:ff_high_rc:125 \
    divider:ss_cold    divider:ff_hot_low divider:ss_low_rc:125  divider:ff_high_rc:125

crossings: cosim
	$(PYTHON) benches/crossings.py
	signoff validate $(CROSS_CONFIG)
	@status=0; \
	for run in $(CROSS_RUNS); do \
	    set -- $$(echo $$run | tr ':' ' '); \
	    at=$${3:+--at temp=$$3}; \
	    echo "---- $$1 at $$2 $$at"; \
	    OLOVAR_JOBS=2 signoff sim $(CROSS_CONFIG) $$1 --corner $$2 $$at -j 1 --samples 0 \
	        --out build/crossings/$$1-$$2 || status=1; \
	done; \
	exit $$status
