# Prolinea build
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := mixer_core if_input lo_input lo_quadrature lo_polyphase lc_load ef_buffer bias_gen
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/mixer_ctrl.spice
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p50V_25C.lib
PYTHON ?= /usr/bin/python3
VENV := build/venv

# Files that every simulation reads: leaf netlists, the Python environment and the drawn blocks
BLOCKS := mixer_core ef_buffer lc_load lo_input if_input lo_quadrature lo_polyphase
SIM_INPUTS := $(NETLISTS) $(VENV)/done $(BLOCKS:%=build/layout/%.gds)

comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all netlist python test upconv model ds-null-plot compression-plot gain-temp-plot ds-null-supply ds-benefit crossings mismatch layout centroid iq-upconv iq-corners clean
all: netlist python

netlist: $(NETLISTS)

# Netlist one leaf as a subcircuit
# xschem comments out the top .subckt line, so it is restored here.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > $@.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || (echo "netlist of $* has no subcircuit" && exit 1)
	@! grep -q 'IS MISSING' $@ || (echo "netlist of $* has a missing symbol" && exit 1)

# Synthesise the control logic onto kit cells
build/netlist/mixer_ctrl.spice: rtl/mixer_ctrl.sv scripts/synth_ctrl.ys scripts/ctrl_spice.py
	@mkdir -p build/synth $(@D)
	ln -sf $(LIBERTY) build/synth/liberty.lib
	cd build/synth && TMPDIR=/tmp yosys -q -l yosys.log -s $(abspath scripts/synth_ctrl.ys)
	$(PYTHON) scripts/ctrl_spice.py build/synth/mixer_ctrl.v $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

# Set up the Python environment
python: $(VENV)/done
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: python
	$(VENV)/bin/python -m pytest -q tests

# Run the main job: upconversion at the typical corner
UPCONV_RUN := build/signoff/prolinea.sim.upconv/spec/upconv/typical_hl_1
upconv: $(SIM_INPUTS)
	signoff sim signoff/prolinea.toml upconv --corner typical
	$(VENV)/bin/python -m prolinea.upconv $(UPCONV_RUN) --plot build/upconv_spectrum.png

# Run the quadrature top's upconversion at the typical corner and plot its spectrum
IQ_UPCONV_RUN := build/signoff/prolinea_iq.sim.iq_upconv/spec/iq_upconv/typical_hl_1
iq-upconv: $(SIM_INPUTS)
	signoff sim signoff/prolinea_iq.toml iq_upconv --corner typical --samples 0
	$(VENV)/bin/python -m prolinea.iq_upconv $(IQ_UPCONV_RUN) --plot doc/img/iq_spectrum.png

# Run the model bench at one corner in both ranges
# signoff sim judges the high-linearity rows at hl=0 too and exits 1 there, so
# each run is checked by the gain error that its bench printed.
MODEL_CORNER ?= typical
model: $(SIM_INPUTS)
	for hl in 1 0; do \
	  signoff sim signoff/prolinea.toml model --corner $(MODEL_CORNER) --at hl=$$hl \
	    --samples 0 -j 1 --out build/model/$(MODEL_CORNER)_hl_$$hl; \
	  grep -q '^gain_error_db' build/model/$(MODEL_CORNER)_hl_$$hl/spec/model/$(MODEL_CORNER)_hl_$$hl.0/command.log \
	    || exit 1; \
	done

# Plot the derivative-superposition null at three corners, high-linearity
# signoff sim judges the secondary current row of every corner at the one corner
# given and exits 1 there, so each run is checked by the null ratio it printed.
DS_RUN := build/signoff/prolinea.sim.ds_null/spec/ds_null
ds-null-plot: $(SIM_INPUTS)
	@mkdir -p build/ds_null
	for corner in slow_cold typical fast_hot; do \
	  signoff sim signoff/prolinea.toml ds_null --corner $$corner --at hl=1; \
	  grep -q '^null_ratio = ' $(DS_RUN)/$${corner}_hl_1.0/run.log && \
	  cp $(DS_RUN)/$${corner}_hl_1.0/ds_null_sweep.dat build/ds_null/$$corner.dat || exit 1; \
	done
	$(VENV)/bin/python scripts/plot_ds_null.py slow_cold=build/ds_null/slow_cold.dat \
	  typical=build/ds_null/typical.dat fast_hot=build/ds_null/fast_hot.dat --out doc/img/ds_null.png

# Plot compression in both ranges at typical and slow_hot, 0 dBm LO into 100 ohm
# --samples 0 leaves out the mismatch rows, and the LO level and load are given so
# that the window rows' cases are not run as well. signoff sim exits 1 at hl=0, where
# the high-linearity row op1db_hl misses -6 dBm, so each run is checked by its
# extractor's figure instead.
COMPRESSION_PLOT := build/compression_plot
COMPRESSION_CASE := lopeak_0.4472_rload_100.0
compression-plot: $(SIM_INPUTS)
	for corner in typical slow_hot; do for hl in 1 0; do \
	  signoff sim signoff/prolinea.toml compression --corner $$corner --at hl=$$hl \
	    --at lopeak=0.4472 --at rload=100 --samples 0 -j 1 --out $(COMPRESSION_PLOT)/$${corner}_hl_$$hl; \
	  grep -q '^op1db_dbm' $(COMPRESSION_PLOT)/$${corner}_hl_$$hl/spec/compression/$${corner}_hl_$$hl.0_$(COMPRESSION_CASE)/post.log \
	    || exit 1; \
	done; done
	$(VENV)/bin/python scripts/plot_compression.py \
	  typical,1=$(COMPRESSION_PLOT)/typical_hl_1/spec/compression/typical_hl_1.0_$(COMPRESSION_CASE) \
	  typical,0=$(COMPRESSION_PLOT)/typical_hl_0/spec/compression/typical_hl_0.0_$(COMPRESSION_CASE) \
	  slow_hot,1=$(COMPRESSION_PLOT)/slow_hot_hl_1/spec/compression/slow_hot_hl_1.0_$(COMPRESSION_CASE) \
	  slow_hot,0=$(COMPRESSION_PLOT)/slow_hot_hl_0/spec/compression/slow_hot_hl_0.0_$(COMPRESSION_CASE) \
  --out doc/img/compression.png

# Plot conversion gain against temperature at the typical corner in both ranges
# signoff sim judges every upconv row at each run and exits 1 where a row of the other
# range misses, so the plot script checks that every run simulated at its temperature
# and printed its gain.
GAIN_TEMPS := -40,0,27,65,105
gain-temp-plot: $(SIM_INPUTS)
	-signoff sim signoff/prolinea.toml upconv --corner typical --at hl=1,0 --at temp=$(GAIN_TEMPS) \
	  --samples 0 -j 3 --out build/gain_temp
	$(VENV)/bin/python scripts/plot_gain_temp.py build/gain_temp --temps=$(GAIN_TEMPS) \
	  --out doc/img/gain_temp.png

# Tabulate the DS null over the supply range at both temperature ends, outside CI
# signoff sim exits 1 where a null misses 0.3, so the table script checks the runs
# against the corners of crossings/supply.toml instead.
SUPPLY_CORNERS := $(foreach process,ss ff,$(foreach vdd,low nom high,$(foreach temp,cold hot,$(foreach passives,bcs wcs,$(process)_$(vdd)_$(temp)_$(passives)))))
ds-null-supply: $(SIM_INPUTS)
	-signoff sim crossings/supply.toml ds_null --corner $(subst $(space),$(comma),$(SUPPLY_CORNERS)) \
	  --samples 0 -j 3 --out build/ds_null_supply
	$(VENV)/bin/python scripts/ds_null_table.py crossings/supply.toml build/ds_null_supply \
	  --out build/ds_null_supply/table.rst

# Run the port's figures with the secondary gate grounded in a copy, outside CI
ds-benefit: $(SIM_INPUTS)
	bash scripts/ds_benefit

# Run each row's bench once at the crossing corners, outside CI
# SCHEMATIC=1 simulates the core's schematic in place of its layout.
JOBS ?= 8
CROSSINGS := ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ff_low_hot,ss_high_cold
CROSSING_BENCHES := upconv compression enable powerdown leakage stability startup bias ds_null
crossings: $(SIM_INPUTS)
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 2 -j $(JOBS) $(if $(SCHEMATIC),--schematic) --out build/crossings$(if $(SCHEMATIC),_schematic)

# Run the long mismatch sweeps, outside CI
mismatch: $(SIM_INPUTS)
	signoff sim signoff/prolinea.toml leakage --corner typical --samples 100 \
	  -j $(JOBS) --out build/mismatch/leakage
	signoff sim signoff/prolinea.toml compression --corner slow_cold --at hl=1 --at lopeak=0.4472 \
	  --at rload=100 --samples 20 -j $(JOBS) --out build/mismatch/compression

clean:
	rm -rf build

# Draw the core
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(BLOCKS:%=build/layout/%.gds) $(BLOCKS:%=doc/img/%_layout.png)

# Make the three- and four-emitter npn13G2 from the kit's PCell
# The PCell library writes fixed-name files in TMPDIR, so each build has its own.
build/layout/npn13g2_nx%.gds: layout/npn13g2_cell.py
	@mkdir -p $(@D)/tmp_nx$*
	TMPDIR=$(abspath $(@D)/tmp_nx$*) $(KLAYOUT_PYTHON) $< $@ $*

# Draw the core in Magic, then add the centroid marks on TEXT (63/0)
build/layout/mixer_core.gds: layout/mixer_core.tcl layout/paint.tcl layout/add_marks.py build/layout/npn13g2_nx3.gds
	rm -f $(@D)/mixer_core_magic.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/mixer_core.tcl) > magic.log 2>&1 < /dev/null
	@grep '^layout:' $(@D)/magic.log
	@test -s $(@D)/mixer_core_magic.gds || (echo "magic wrote no GDS, see $(@D)/magic.log" && exit 1)
	$(KLAYOUT_PYTHON) layout/add_marks.py $(@D)/mixer_core_magic.gds $(@D)/mixer_core_marks.txt $@

# Draw the buffer in Magic, then add its centroid marks
build/layout/ef_buffer.gds: layout/ef_buffer.tcl layout/paint.tcl layout/add_marks.py build/layout/npn13g2_nx4.gds
	rm -f $(@D)/ef_buffer_magic.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/ef_buffer.tcl) > ef_buffer_magic.log 2>&1 < /dev/null
	@grep '^layout:' $(@D)/ef_buffer_magic.log
	@test -s $(@D)/ef_buffer_magic.gds || (echo "magic wrote no GDS, see $(@D)/ef_buffer_magic.log" && exit 1)
	$(KLAYOUT_PYTHON) layout/add_marks.py $(@D)/ef_buffer_magic.gds $(@D)/ef_buffer_marks.txt $@ ef_buffer

# Draw the load and the two input networks in Magic
build/layout/lc_load.gds build/layout/lo_input.gds build/layout/if_input.gds build/layout/lo_quadrature.gds build/layout/lo_polyphase.gds: build/layout/%.gds: layout/%.tcl layout/paint.tcl layout/passives.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*_magic.log 2>&1 < /dev/null
	@grep '^layout:' $(@D)/$*_magic.log
	@test -s $@ || (echo "magic wrote no GDS, see $(@D)/$*_magic.log" && exit 1)

doc/img/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@

# Check the common centroids of the drawn core and buffer
centroid: build/layout/mixer_core.gds build/layout/ef_buffer.gds
	$(KLAYOUT_PYTHON) scripts/centroid_check.py build/layout/mixer_core.gds
	$(KLAYOUT_PYTHON) scripts/centroid_check.py build/layout/ef_buffer.gds

# Run the quadrature top's enable, power-down and start-up benches at all five corners, outside CI
# CI runs these rows at their governing corner only. signoff sim exits 1 where a row misses
# at a corner, so the figures in the table are checked instead. Away from fast_hot the
# power-down current is under 1 uA and still falling when its run ends, so its post gives
# a figure at fast_hot alone, and the table leaves the row unmeasured.
IQ_CORNERS := typical,slow_cold,fast_hot,slow_hot,fast_cold
iq-corners: $(SIM_INPUTS)
	-signoff sim signoff/prolinea_iq.toml iq_enable iq_powerdown iq_startup --corner $(IQ_CORNERS) \
	  --samples 0 -j $(JOBS) --out build/iq_corners
	cat build/iq_corners/spec/table.md
	@for corner in $(subst $(comma),$(space),$(IQ_CORNERS)); do \
	  for row in iq_enable_time iq_bias_startup; do \
	    grep -q "^$$row,$$corner" build/iq_corners/spec/values.csv \
	      || { echo "no figure of $$row at $$corner"; exit 1; }; \
	  done; \
	done
	grep '^idd_ua' build/iq_corners/spec/iq_powerdown/fast_hot/post.log
