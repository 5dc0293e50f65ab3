# ------------------------------------------------------------------
# Makefile   build and test the mavote library
# ------------------------------------------------------------------
CELLS      := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/mavote.toml | tr -d '",')
CI_CORNERS := typ_1p20V_25C slow_1p08V_125C
TCLSH      ?= tclsh
TIME        = scripts/timed.sh

export PDK_ROOT  ?= /opt/pdk
export PDK       := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all layout char verilog block test unit signoff corners upset clean

all: block

layout:
	@for cell in $(CELLS); do \
	    $(TIME) "layout $$cell" $(TCLSH) mavote.tcl views $$cell --layout || exit 1; \
	done

# both CI corners run side by side, each in its own ngspice session
char: layout
	@$(MAKE) --no-print-directory -j2 $(addprefix char-,$(CI_CORNERS))

char-%:
	@$(TIME) "char $*" $(TCLSH) mavote.tcl char --corner $*

verilog: char
	@for cell in $(CELLS); do \
	    $(TIME) "verilog $$cell" $(TCLSH) mavote.tcl verilog $$cell || exit 1; \
	done

# the frame block, then the same block on the kit's flip-flop
block: verilog
	@$(TIME) "block mavote" $(TCLSH) mavote.tcl block
	@$(TIME) "block baseline" $(TCLSH) mavote.tcl block --baseline

unit:
	@rm -f build/tests.summary
	@$(TIME) "unit tests" $(TCLSH) tests/all.tcl

signoff:
	@$(TIME) "signoff run" scripts/signoff_run.sh

# the tests' summary line is printed again last, for CI's log
test: all
	@$(MAKE) --no-print-directory -k unit signoff; status=$$?; \
	    cat build/tests.summary 2>/dev/null || echo "tests: 0 passed, 1 failed"; \
	    exit $$status

corners: layout
	@$(MAKE) --no-print-directory -j3 char-fast_1p32V_m40C char-typ_1p50V_25C char-slow_1p35V_125C

# critical-charge reports of the library's cells and of sg13g2_dfrbp_1
UPSET_CELLS := mav_cbff_1 sg13g2_dfrbp_1

upset: layout
	@$(MAKE) --no-print-directory -j2 $(addprefix upset-,$(UPSET_CELLS))

upset-%:
	@$(TIME) "upset $*" $(TCLSH) mavote.tcl upset $* --node all

clean:
	rm -rf build
