# =============================================================================
# Makefile  ALFRIC build and test targets
# =============================================================================

PYTHON   ?= python3
NGSPICE  ?= ngspice
IVERILOG ?= iverilog
VVP      ?= vvp

BUILD    := build
RTL      := rtl/alfric_seq.sv
COSIM    := $(BUILD)/cosim/alfric_cosim.so

.PHONY: all convert cosim logic-test reset-test reset-check far-trim crossings mdac test-unit signoff test clean

all: convert

# -----------------------------------------------------------------------------
# One DC input on transistors at tt
# -----------------------------------------------------------------------------

VIN ?= 0.9

convert: $(COSIM)
	$(PYTHON) tools/convert.py $(VIN)

# -----------------------------------------------------------------------------
# What CI runs
# -----------------------------------------------------------------------------

# signoff's verdict decides the exit status; the open items are printed after it.
test: $(COSIM) logic-test reset-test test-unit
	status=0; signoff run signoff/alfric.toml || status=$$?; \
	echo; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# -----------------------------------------------------------------------------
# Sequencer for d_cosim
# -----------------------------------------------------------------------------

cosim: $(COSIM)

# Verilator builds the sequencer and its d_cosim interface (the shim) into
# static libraries with position-independent code, which are then linked into
# the shared library that d_cosim loads. ngspice's own shim, which vlnggen
# builds in, shares its record of driven outputs between instances and does
# not make up for d_cosim's unset one (design notes, section 2).
NGSPICE_INCLUDE ?= $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src
VERILATOR ?= verilator
CXX       ?= g++

$(COSIM): $(RTL) rtl/alfric_cosim.sv rtl/alfric_cosim_shim.cpp
	test -f $(NGSPICE_INCLUDE)/ngspice/cosim.h \
	    || { echo "ngspice's cosim.h not found under $(NGSPICE_INCLUDE)"; exit 1; }
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	$(VERILATOR) --cc --build -j 2 --Mdir $(BUILD)/cosim/obj \
	    --prefix Valfric_cosim --top-module alfric_cosim --x-initial 0 \
	    -CFLAGS -fPIC -CFLAGS -I$(abspath $(NGSPICE_INCLUDE)) \
	    $(abspath $^) > $(BUILD)/cosim/verilator.log 2>&1 \
	    || { cat $(BUILD)/cosim/verilator.log; exit 1; }
	$(CXX) -shared -o $@ \
	    -Wl,--whole-archive $(BUILD)/cosim/obj/libValfric_cosim.a -Wl,--no-whole-archive \
	    $(BUILD)/cosim/obj/libverilated.a -pthread -latomic

# -----------------------------------------------------------------------------
# Sequencer testbench in Icarus
# -----------------------------------------------------------------------------

logic-test: $(RTL) rtl/tb/alfric_seq_tb.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(BUILD)/rtl/alfric_seq_tb $^
	$(VVP) -n $(BUILD)/rtl/alfric_seq_tb

reset-test: $(RTL) rtl/tb/alfric_reset_tb.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(BUILD)/rtl/alfric_reset_tb $^
	$(VVP) -n $(BUILD)/rtl/alfric_reset_tb

# -----------------------------------------------------------------------------
# Reset and over-range on transistors at tt, about 8 minutes
# -----------------------------------------------------------------------------

reset-check: $(COSIM)
	$(PYTHON) tools/reset_check.py $(BUILD)/reset_check

# -----------------------------------------------------------------------------
# Trim search for die offsets of +11 and -11 LSB on transistors at tt,
# two runs side by side of about 8 conversions each
# -----------------------------------------------------------------------------

far-trim: $(COSIM)
	mkdir -p $(BUILD)/far_trim
	$(PYTHON) tools/far_trim.py 11 $(BUILD)/far_trim/plus > $(BUILD)/far_trim/plus.log 2>&1 & plus=$$!; \
	$(PYTHON) tools/far_trim.py -11 $(BUILD)/far_trim/minus > $(BUILD)/far_trim/minus.log 2>&1; minus=$$?; \
	wait $$plus; plus=$$?; cat $(BUILD)/far_trim/plus.log $(BUILD)/far_trim/minus.log; \
	test $$plus -eq 0 && test $$minus -eq 0

# -----------------------------------------------------------------------------
# Block benches at the crossings, outside CI, about 105 CPU-minutes
# -----------------------------------------------------------------------------

CROSSINGS        := ff_hot_1v62,ff_cold_1v98,ss_cold_low_rc,ff_hot_high_rc
SUPPLY_CROSSINGS := ff_hot_1v62,ff_cold_1v98,ff_cold_1v62,tt_hot_1v62,tt_cold_1v62,tt_hot_1v98,tt_cold_1v98,ss_hot_1v98,ss_cold_1v98
NEW_CROSSINGS    := ff_cold_1v62,tt_hot_1v62,tt_cold_1v62,tt_hot_1v98,tt_cold_1v98,ss_hot_1v98,ss_cold_1v98
BLOCK_BENCHES    := ladder opamp loop settle trimdac comparator clockgen startup
SKEWED_BENCHES   := comparator clockgen
CROSSINGS_JOBS   ?= 2

# Two runs at a time by default, since the machine is shared. The trim DAC and
# the residue amplifier run without mismatch, and crossings/crossings.toml
# judges their rows there. The residue amplifier and the settle bench also run
# at every crossing of supply and temperature with each process.
crossings:
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	status=0; \
	/usr/bin/time -f "%e s wall, %U s user, %S s system" -o $(BUILD)/crossings/cpu.txt \
	    sh -c 'status=0; \
	        signoff sim crossings/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) \
	            --samples 0 -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings/corners || status=1; \
	        signoff sim crossings/crossings.toml settle --corner $(NEW_CROSSINGS) \
	            -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings/settle || status=1; \
	        signoff sim crossings/crossings.toml mdac --corner $(SUPPLY_CROSSINGS) \
	            --samples 0 -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings/mdac || status=1; \
	        signoff sim crossings/crossings.toml $(SKEWED_BENCHES) --corner sf,fs \
	            -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings/skewed || status=1; \
	        exit $$status' > $(BUILD)/crossings/summary.txt 2>&1 || status=$$?; \
	cat $(BUILD)/crossings/summary.txt; echo; echo "CPU of the run: $$(tail -n 1 $(BUILD)/crossings/cpu.txt)"; \
	exit $$status

# -----------------------------------------------------------------------------
# Residue doubling error at the four corners with eight mismatch samples each,
# outside CI: 32 runs of 4 to 9 minutes
# -----------------------------------------------------------------------------

MDAC_JOBS ?= 2

mdac:
	rm -rf $(BUILD)/mdac
	mkdir -p $(BUILD)
	status=0; signoff sim sweeps/mdac.toml mdac --corner tt,ss_cold,ss_hot,ff_hot -j $(MDAC_JOBS) \
	    --out $(BUILD)/mdac > $(BUILD)/mdac.log 2>&1 || status=$$?; \
	cat $(BUILD)/mdac.log; exit $$status

# -----------------------------------------------------------------------------
# Product Python code
# -----------------------------------------------------------------------------

test-unit:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/rtl $(BUILD)/reset_check $(BUILD)/far_trim $(BUILD)/crossings $(BUILD)/mdac $(BUILD)/mdac.log
