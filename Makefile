SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/sentry.toml
CORE_CONFIG := signoff/sentry_bgr_core.toml
CORNERS := tt ss_hot ss_cold ff_cold sf_hot
CORNER ?= tt

.PHONY: all test sim trip mc startup-mc trim-mc crossings function-cells timer timer-netlist model layout layout-image core-netlist drc lvs pex corner-name signoff-run reference-divider aon-corners soa dip-sweep

all: timer

# generated timer netlist and its co-simulation image, rebuilt from the RTL
timer-netlist:
	sh rtl/synth_timer.sh

# logic bench, reset test and the routed timer, as the sign-off runs them
timer: timer-netlist
	$(SIGNOFF) sim $(CONFIG) logic flow --corner tt --out build/timer_sim

corner-name:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	*) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# the reference string with its trim taps, typed out by its generator
reference-divider:
	python3 analog/gen_ref_divider.py

sim: corner-name timer-netlist core-netlist
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

trip: corner-name core-netlist
	$(SIGNOFF) sim $(CONFIG) trip --corner $(CORNER) --samples 0

# function sequence with the timer on transistors and the core extracted at tt, outside the sign-off run
function-cells: core-netlist
	bash benches/function_cells.sh

# whole mismatch at CORNER over fixed seeds 1 to SAMPLES, then at tt the npn pair alone
SAMPLES ?= 30
JOBS ?= $(shell nproc)
mc: corner-name core-netlist
	$(SIGNOFF) sim $(CONFIG) trip --corner $(CORNER) --samples $(SAMPLES) --out build/mc_$(CORNER)
	@if [ "$(CORNER)" = tt ]; then sh benches/mc_npn.sh $(SAMPLES); \
	else echo "the npn-only step runs at tt alone, where the trip sigma is specified"; fi

# power-up bench over fixed seeds 1 to SAMPLES at sf_hot and ss_hot, outside CI
startup-mc: timer-netlist core-netlist
	$(SIGNOFF) sim $(CONFIG) startup --corner sf_hot,ss_hot --samples $(SAMPLES) --out build/startup_mc -j $(JOBS)

# trim search over fixed seeds at tt, trimmed at 27 C and measured at -40 and 125 C
trim-mc: core-netlist
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(SAMPLES) --at temp=-40,125 --out build/trim_mc

# VDD_AON return and dip with the timer on transistors at both cold corners, outside CI
aon-corners: timer-netlist core-netlist
	$(SIGNOFF) sim $(CONFIG) aon_return aon_dip --corner ss_cold,ff_cold --out build/aon_corners -j 4

# shortest rail dip that asserts, range H at tt, ss_hot and ss_cold and range L at tt, timer co-simulated, outside CI
dip-sweep: timer-netlist core-netlist
	python3 benches/dip_sweep.py

# sg13_hv safe-operating record at ff_cold with the model's check on, outside CI
soa: timer-netlist core-netlist
	$(SIGNOFF) sim studies/soa.toml soa_startup soa_range_change --corner ff_cold --out build/soa -j 2

# each block's shortest bench at the corner crossings, outside CI
crossings: core-netlist
	$(SIGNOFF) sim studies/crossings.toml bgr_core loop trip startup vdda_held --samples 0 --out build/crossings

# the model's block runs, parameters and trips beside the transistors' at one corner
model: corner-name core-netlist
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model
	@cat build/model/spec/model/$(CORNER)/table.txt

# bandgap core drawn in Magic, GDS in build/layout
layout:
	$(PYTHON_EXE) layout/draw_bgr_core.py

layout-image: layout
	$(PYTHON_EXE) layout/plot_bgr_core.py

drc lvs pex: layout
	$(SIGNOFF) run $(CORE_CONFIG) --only $@

# the extracted core that the benches of $(CONFIG) simulate
core-netlist: layout
	$(SIGNOFF) extract $(CORE_CONFIG)
	python3 layout/sim_netlist.py

signoff-run:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: timer-netlist reference-divider core-netlist
	python3 -m unittest discover -s tests -p 'test_*.py'
	@if git rev-parse --git-dir >/dev/null 2>&1; then \
	  git diff --exit-code --stat rtl/sentry_timer.spice rtl/sentry_timer_mapped.v || \
	  { echo "error: the committed timer netlists differ from the ones just generated" >&2; exit 1; }; \
	  git diff --exit-code --stat analog/sentry_ref_divider.sp || \
	  { echo "error: the committed reference string differs from the one just generated" >&2; exit 1; }; \
	fi
	$(MAKE) signoff-run
