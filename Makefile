CONFIG := signoff/luntri.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CROSSINGS := tests/cases/crossings.toml
CROSSING_CORNERS := ss_1v4_70c,ff_1v4_70c,ff_1v95_0c,ss_passives_low,ff_passives_high

.PHONY: carrier logic model test pytest signoff sim mismatch300 crossings layout layout-plot flow flow-plot plots clean

# Benches of signoff/luntri.toml simulate the drawn core, so these targets
# draw it first when the layout scripts are newer than its GDS.
LAYOUT_GDS := build/layout/luntri_core.gds

carrier: $(LAYOUT_GDS)
	signoff sim $(CONFIG) carrier --corner $(CORNER) --samples 0

# trim logic testbench and reset test in Icarus
logic:
	signoff sim $(CONFIG) logic --corner typical

# model fit, trim search and agreement at one corner
model: $(LAYOUT_GDS)
	signoff sim $(CONFIG) model --corner $(CORNER)

# 300 mismatch samples of the carrier at slow_cold, one ngspice a core
mismatch300: $(LAYOUT_GDS)
	signoff sim $(CONFIG) carrier --corner slow_cold --samples 300 --out build/signoff/mismatch300

# block benches at the corner crossings that CI does not run
crossings: $(LAYOUT_GDS)
	signoff sim $(CROSSINGS) dac mirror schmitt headroom stability startup carrier \
		--corner $(CROSSING_CORNERS) --samples 0 --out build/signoff/crossings

sim: $(LAYOUT_GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: layout
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

# calibration logic through the OpenROAD flow, run in build/flow
FLOW_REPORTS := build/flow/orfs/reports/sky130hd/trim_calibration/base

flow:
	flow/run.sh

# the flow's own routing picture, shrunk with Pillow
flow-plot:
	python3 -c "from PIL import Image; \
	    image = Image.open('$(FLOW_REPORTS)/final_routing.webp.png').convert('RGB'); \
	    image.thumbnail((400, 400)); \
	    image.quantize(32).save('doc/trim_calibration.png', optimize=True)"

LAYOUT_CELLS := luntri_core loop_array ramp_cap loop_nmos loop_pmos \
	current_switch loop_compensation schmitt_trigger

$(LAYOUT_GDS): $(wildcard layout/*.tcl)
	$(MAKE) layout

# one Magic run for each cell, logs in build/layout
layout:
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	    LAYOUT_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/luntri_core.tcl \
	        </dev/null >build/layout/$$cell.log 2>&1 || { tail -3 build/layout/$$cell.log; exit 1; }; \
	done
	@grep -h "um2" build/layout/luntri_core.log

# datasheet curves from the run folders of the last signoff run
plots:
	python3 -m luntri.plots build/signoff/luntri/spec --out doc

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds="build/layout/luntri_core.gds"

clean:
	rm -rf build
