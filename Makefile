# NYARC build targets

ROOT   := $(CURDIR)
LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL    := rtl/nyarc_ctrl.sv
export TMPDIR := /tmp

.PHONY: all tables cosim synth power

all: tables cosim synth power

tables:
	python3 design/gmid.py

# Verilator model for d_cosim; vlnggen names the library after the first .v file
cosim: build/cosim/nyarc_cosim.so

build/cosim/nyarc_cosim.so: rtl/nyarc_cosim.sv $(RTL)
	mkdir -p build/cosim
	ln -sf $(ROOT)/rtl/nyarc_cosim.sv build/cosim/nyarc_cosim.v
	cd build/cosim && ngspice vlnggen -- --timing --timescale 1ns/1fs -sv -Wno-fatal -Wno-lint \
	  --top-module nyarc_cosim $(ROOT)/$(RTL) nyarc_cosim.v

synth: build/logic/nyarc_ctrl.v

build/logic/nyarc_ctrl.v: $(RTL) design/logic_synth.tcl
	mkdir -p build/logic
	LIB=$(LIB) yosys -q -l build/logic/synth.log -c design/logic_synth.tcl

power: build/logic/power.txt

build/logic/power.txt: build/logic/nyarc_ctrl.v tests/logic/tb_power.sv design/logic_power.tcl design/logic_power.py
	iverilog -g2012 -gno-specify -o build/logic/power.vvp -I $(CELLS) \
	  tests/logic/tb_power.sv build/logic/nyarc_ctrl.v $(CELLS)/sg13g2_udp.v $(CELLS)/sg13g2_stdcell.v
	cd build/logic && vvp -n power.vvp
	LIB=$(LIB) sta -no_init -exit design/logic_power.tcl > build/logic/power.rpt
	python3 design/logic_power.py build/logic/power.rpt build/logic/power.txt

# whole-circuit conversion at -40, 0 and +40 mV, typical corner
.PHONY: demo test check
demo: cosim
	signoff sim signoff/nyarc.toml convert --corner typ --at vin=-0.04,0,0.04 -j 3 --out build/signoff/demo

# pytest, then every configuration in signoff/, then the open items. One ngspice a core: more runs
# than cores do less work in all, not more.
JOBS ?= $(shell nproc)

test: all
	python3 -m pytest -v tests

check: test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
