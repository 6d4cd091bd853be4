# ----------------------------------------------------------------------
# Makefile    Build, test and sign-off entry points
# ----------------------------------------------------------------------

IVERILOG ?= iverilog
TCLSH ?= tclsh
BUILD := build

RTL := rtl/selra_est.sv rtl/selra_ctrl.sv
RTL_ALL := $(wildcard rtl/*.sv)

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout

.PHONY: all conv model model-tt layout plot test signoff conv-tt crossings ramp100u conv_mc step_mc numerics clean

# what the benches need: the controller's d_cosim image, the real-number model and the drawn core
all: conv model layout

conv: $(BUILD)/conv_ctrl.vvp

# The controller as ngspice's d_cosim runs it (Icarus, simulation="ivlng"): bench top plus the product RTL
$(BUILD)/conv_ctrl.vvp: benches/conv_ctrl.sv $(RTL_ALL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s conv_ctrl benches/conv_ctrl.sv $(RTL_ALL)

# ---- real-number model: the front end in model/, the product RTL unchanged ----
MODEL := $(wildcard model/*.sv)
MODEL_TT := $(BUILD)/model_tt

model: $(BUILD)/model.vvp

$(BUILD)/model.vvp: $(MODEL) $(RTL_ALL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s selra_model $(MODEL) $(RTL_ALL)

# the model on the committed tt test case, timed, with the records' figures
model-tt: model
	rm -rf $(MODEL_TT) && mkdir -p $(MODEL_TT)
	/usr/bin/time -f "model tt: %e s" vvp -n $(BUILD)/model.vvp +params=tests/cases/model/tt_params.txt +outdir=$(MODEL_TT)
	$(TCLSH) benches/conv_post.tcl $(MODEL_TT)/levels.txt
	$(TCLSH) benches/model_meas.tcl sndr $(MODEL_TT)/sine_codes.txt
	$(TCLSH) benches/model_meas.tcl inl $(MODEL_TT)/ramp_codes.txt

# ---- layout: Magic in batch, run inside the build folder so every cell is written there ----
layout: $(LAYOUT)/selra_mdac.mag

$(LAYOUT)/selra_mdac.mag: layout/selra_mdac.tcl layout/selra_ota.tcl
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/selra_mdac.tcl > magic.log 2>&1
	@grep -h "DRC_COUNT" $(LAYOUT)/magic.log
	@grep -q "DRC_COUNT selra_mdac" $(LAYOUT)/magic.log || { tail -20 $(LAYOUT)/magic.log; rm -f $@; exit 1; }

# the committed layout picture (doc/selra_mdac_layout.png)
plot: layout
	cd $(LAYOUT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/selra_plot.tcl > plot.log 2>&1
	@grep -q "^PLOT" $(LAYOUT)/plot.log || { tail -20 $(LAYOUT)/plot.log; exit 1; }
	cp $(LAYOUT)/selra_mdac_layout.png doc/selra_mdac_layout.png

# the project's own tests (controller in Icarus, the bench measurements)
test: conv
	$(TCLSH) tests/run.tcl

# the whole sign-off, minutes to tens of minutes
signoff: conv layout
	signoff run signoff/selra.toml

# the whole-converter bench at tt alone, timed
conv-tt: conv layout
	/usr/bin/time -f "conv tt: %e s" signoff sim signoff/selra.toml conv --corner tt

# each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.md
crossings: conv layout
	$(TCLSH) runs/crossings.tcl

# the whole converter on a 100 us supply ramp, outside CI; writes doc/ramp100u.md
ramp100u: conv layout
	$(TCLSH) runs/long.tcl ramp100u

# the whole converter under mismatch at tt, three fixed seeds, outside CI; writes doc/conv_mc.md
conv_mc: conv layout
	$(TCLSH) runs/long.tcl conv_mc

# one multiply step of the extracted core under mismatch at tt, 30 fixed seeds, outside CI; writes doc/step_mc.md
step_mc: layout
	$(TCLSH) runs/long.tcl step_mc

# conv at six numerical settings, five corners each, outside CI; writes doc/numerics.md
numerics: conv layout
	$(TCLSH) runs/numerics.tcl run
	$(TCLSH) runs/numerics.tcl report

clean:
	rm -rf $(BUILD)
