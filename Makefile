# ----------------------------------------------------------------------
# Makefile    Build, test and sign-off entry points
# ----------------------------------------------------------------------

IVERILOG ?= iverilog
TCLSH ?= tclsh
BUILD := build

RTL := rtl/selra_est.sv rtl/selra_ctrl.sv
RTL_ALL := $(wildcard rtl/*.sv)

.PHONY: all conv test signoff conv-tt crossings clean

all: conv

conv: $(BUILD)/conv_ctrl.vvp

# The controller as ngspice's d_cosim runs it (Icarus, simulation="ivlng"): bench top plus the product RTL
$(BUILD)/conv_ctrl.vvp: benches/conv_ctrl.sv $(RTL_ALL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s conv_ctrl benches/conv_ctrl.sv $(RTL_ALL)

# project tests, closing with "N passed, M failed"
test: conv
	$(TCLSH) tests/run.tcl

# whole sign-off, tens of minutes
signoff: conv
	signoff run signoff/selra.toml

# whole converter at tt, timed
conv-tt: conv
	/usr/bin/time -f "conv tt: %e s" signoff sim signoff/selra.toml conv --corner tt

# each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.md
crossings:
	$(TCLSH) crossings/run.tcl

clean:
	rm -rf $(BUILD)
