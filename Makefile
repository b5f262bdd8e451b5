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

.PHONY: all cosim cosim-example rtl-test lock check test records signoff plots clean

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

# Main job: the closed loop at the typical corner
lock: cosim
	signoff sim signoff/olovar.toml loop --corner tt

# Datasheet plots, drawn from the run folders that signoff sim leaves at tt
plots: cosim
	signoff sim signoff/olovar.toml vco --corner tt
	signoff sim signoff/olovar.toml loop --corner tt
	$(PYTHON) model/plots.py tuning build/signoff/olovar.sim.vco/spec/vco/tt doc/plots/tuning_tt.png \
	    --title "$$(printf 'Oscillator tuning at tt (schematic), run: signoff sim signoff/olovar.toml vco --corner tt\nsolid: group 0 over 0.4 to 1.3 V; dotted: groups 1 to 3 in bands 3, 6, 9')"
	$(PYTHON) model/plots.py lock build/signoff/olovar.sim.loop/spec/loop/tt doc/plots/lock_tt.png \
	    --title "$$(printf 'Settling run at tt, 1.5 ns start error (schematic)\nrun: signoff sim signoff/olovar.toml loop --corner tt')"

test: cosim
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the open list is printed whatever the
# verdict, so a failing run still shows what stands pending.
signoff: cosim
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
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

check: test records signoff

clean:
	rm -rf build
