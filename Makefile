# dit_twogain_lna

CELLS   := lna_esd lna_clamp lna_stage1 lna_stage2 lna_bias lna_atten lna_gain_drv
MODES   := hg lg
CORNERS := tt slow fast cold
POLARITIES := ps nd

MODE     ?= hg
CORNER   ?= tt
POLARITY ?= ps
TEMP     ?=

PYTHON  := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
AROUND   := lna_atten lna_gain_drv lna_clamp
SUBCKTS  := $(AROUND:%=build/netlist/sub/%.spice)
RFDIR    := build/signoff/lna.sim.rf/spec/rf

.PHONY: all netlists rtl venv tb pulse mode logic flow model linearity twotone plots datasheet check test crossings layout extract clean

all: netlists

# Leaf netlists from the schematics, one xschem run at a time
netlists: $(NETLISTS) $(SUBCKTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist --tcl 'set undo_type memory' $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# Subcircuit copies of the blocks around the core, which the core's own testbench includes
build/netlist/sub/%.spice: build/netlist/%.spice
	@mkdir -p build/netlist/sub
	@sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@" >&2; rm -f $@; exit 1; }

# Gain controller compiled for Icarus, which the powerup and mode benches run through d_cosim
rtl: build/rtl/lna_gain_ctrl.vvp

build/rtl/lna_gain_ctrl.vvp: rtl/lna_gain_ctrl.sv
	@mkdir -p build/rtl
	@echo "iverilog $<"
	@iverilog -g2012 -o $@ $<

# Python environment for the measurement scripts and tests
venv: .venv/.done

.venv/.done: requirements.txt
	@echo "python environment in .venv"
	@python3 -m venv .venv
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# RF figures of one mode at one corner
tb:
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "make tb: MODE must be one of: $(MODES) (got '$(MODE)')" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make tb: CORNER must be one of: $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@if [ -n "$(TEMP)" ] && ! echo "$(TEMP)" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$$'; then echo "make tb: TEMP must be a number in degrees C (got '$(TEMP)')" >&2; exit 2; fi
	@$(MAKE) --no-print-directory netlists venv layout extract
	signoff sim signoff/lna.toml rf --corner $(CORNER) --samples 0 $(if $(TEMP),--at temp=$(TEMP))
	@run=$$(ls -d $(RFDIR)/*/ | head -n 1); out=build/tb/$(MODE)_$(CORNER)$(if $(TEMP),_$(TEMP)C); \
	  mkdir -p $$out && grep -E '^($(MODE)_|step_db)' $$run/post.log > $$out/figures.txt && cp $$run/lna_$(MODE).s2p $$out/ && \
	  echo "$(MODE) at $(CORNER)$(if $(TEMP), $(TEMP) C), schematic:" && cat $$out/figures.txt && echo "written to $$out"

# ESD pulse into the RF pad
pulse:
	@case " $(POLARITIES) " in *" $(POLARITY) "*) ;; *) echo "make pulse: POLARITY must be one of: $(POLARITIES) (got '$(POLARITY)')" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make pulse: CORNER must be one of: $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory netlists layout extract
	signoff sim signoff/lna.toml pulse_$(POLARITY) --corner $(CORNER) --samples 0

# Output dip of each gain change with the controller in the loop, outside CI: every corner,
# or the one given as CORNER, then doc/mode_change.csv
space := $(subst ,, )
comma := ,
MODE_RUN_CORNERS := $(if $(filter command line,$(origin CORNER)),$(CORNER),$(subst $(space),$(comma),$(CORNERS)))

mode:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make mode: CORNER must be one of: $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory netlists venv layout extract rtl
	signoff sim signoff/lna.toml mode --corner $(MODE_RUN_CORNERS) --at scenario=1,2,3 --samples 0 -j 6 --out build/signoff/lna.mode
	$(PYTHON) tools/record_mode.py

# Gain controller testbench in Icarus
logic:
	bash rtl/run_logic.sh build/logic

# Gain controller through the OpenROAD flow
flow:
	bash flow/run.sh build/flow

# Tests of the measurement code, then the whole sign-off
test: netlists venv
	$(PYTHON) -m pytest -q tests

check: test layout extract rtl
	signoff run signoff/lna.toml
	signoff run signoff/lna_core.toml

# Every bench at the crossing corners, run outside CI
crossings: netlists venv layout extract
	$(PYTHON) tb/crossings/run.py

# Drawn core: kit devices from KLayout's PCells, then one Magic script per cell
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := lna_stage2 lna_bias lna_stage1 lna_esd lna_core

layout:
	@mkdir -p build/layout
	@echo "layout devices"
	@rm -f build/layout/devices.gds
	@KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devices.py > build/layout/devices.log 2>&1 \
	  || { cat build/layout/devices.log >&2; exit 1; }
	@for cell in $(LAYOUTS); do \
	  echo "layout $$cell"; rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  if grep -q "^Error" build/layout/$$cell.log || [ ! -s build/layout/$$cell.gds ]; then \
	    grep "^Error" build/layout/$$cell.log >&2; echo "make layout: Magic did not write $$cell; see build/layout/$$cell.log" >&2; exit 1; fi; \
	done

# Magic's netlist of each drawn leaf, then its RF nets split at their drawn wiring, which the
# leaves' extracted keys in signoff/lna.toml point at
WIRED := lna_esd lna_stage1 lna_stage2

extract: netlists layout
	signoff extract signoff/lna.toml $(WIRED) -D esd_wiring= -D stage1_wiring= -D stage2_wiring= --to build/magic
	@for cell in $(WIRED); do python3 layout/wiring.py $$cell build/magic/$$cell.spice build/wiring/$$cell.spice || exit 1; done
	signoff extract signoff/lna.toml $(WIRED)
	signoff extract signoff/lna_core.toml lna_core

# Model fitted from the block benches at one corner
model:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make model: CORNER must be one of: $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory netlists venv layout extract
	signoff sim signoff/lna.toml model --corner $(CORNER)

# Two-tone and compression sweeps of the model at every corner, into doc/linearity.rst
linearity: netlists venv layout extract
	$(PYTHON) model/linearity.py --config signoff/lna.toml

# Two-tone run of the whole amplifier on transistors at tt, outside CI
twotone: netlists venv layout extract
	signoff sim signoff/lna.toml twotone --corner tt --samples 0

# Plots of the last signoff run: S-parameters, NF against frequency and pulse waveforms
plots: venv
	$(PYTHON) tools/plot_sparams.py
	$(PYTHON) tools/plot_pulse.py

# Datasheet from the last signoff run and the committed plots
datasheet: venv
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build
