# Selra: build, test and sign-off entry points. Run from the project root.
#   make            build what the benches need (the controller's d_cosim image)
#   make test       the project's own tests (controller in Icarus, the conv measurement); the README's test command
#   make signoff    the whole sign-off run (signoff run signoff/selra.toml), minutes to tens of minutes
#   make conv-tt    the whole-converter bench at the typical corner alone, timed

IVERILOG ?= iverilog
TCLSH ?= tclsh
BUILD := build

RTL := rtl/selra_est.sv rtl/selra_ctrl.sv
RTL_ALL := $(wildcard rtl/*.sv)

.PHONY: all conv test signoff conv-tt clean

all: conv

conv: $(BUILD)/conv_ctrl.vvp

# The controller as ngspice's d_cosim runs it (Icarus, simulation="ivlng"): bench top plus the product RTL
$(BUILD)/conv_ctrl.vvp: benches/conv_ctrl.sv $(RTL_ALL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s conv_ctrl benches/conv_ctrl.sv $(RTL_ALL)

test: conv
	$(TCLSH) tests/run.tcl

signoff: conv
	signoff run signoff/selra.toml

conv-tt: conv
	/usr/bin/time -f "conv tt: %e s" signoff sim signoff/selra.toml conv --corner tt

clean:
	rm -rf $(BUILD)
