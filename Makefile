# ----------------------------------------------------------------------
# Makefile -- views, checks and sign-off of the fulldiff_hv library
# ----------------------------------------------------------------------
# make          every view of every drawn cell
# make test     own tests, the XOR check, then signoff (last line: verdict)

SHELL      := /bin/bash
FULLDIFF   := bin/fulldiff
PYTHON_EXE ?= python3
SIGNOFF    := signoff run signoff/fulldiff.toml

# drawn cells: a layout file and a schematic each
CELLS      := $(filter-out template,$(basename $(notdir $(wildcard layout/*.tcl))))
# characterised cells: a char file each; corners of the locked limits
CHAR_CELLS := $(filter-out grid,$(basename $(notdir $(wildcard char/*.tcl))))
CORNERS    := typ_3p3V_25C slow_3p0V_125C
LIBS       := $(CORNERS:%=build/lib/fulldiff_hv_%.lib)
TYP_LIB    := lib/fulldiff_hv_typ_3p3V_25C.lib

# stage timer: prints a stage's time against its budget
define stage
	@t0=$$(date +%s); $(2); rc=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - t0 )) s of $(3) s budget"; exit $$rc
endef

.PHONY: all netlist layout lef char lib specify verilog block doc breakdown tail-study xor signoff test test-tcl test-py site-probe c1-charge clean

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------
all: netlist layout char specify block

netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch
	$(FULLDIFF) netlist $*

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/template.tcl
	$(FULLDIFF) layout $*

# committed LEF follows the fresh build; signoff's rebuilt check holds them equal
lef: layout
	cp build/lef/fulldiff_hv_site.lef $(CELLS:%=build/lef/%.lef) lef/

# Liberty at every corner from the extracted netlists (fulldiff char);
# committed by make lib, which signoff's rebuilt check holds equal
char: $(LIBS)

$(LIBS) &: $(wildcard char/*.tcl) tcl/char.tcl tcl/bench.tcl $(CHAR_CELLS:%=build/gds/%.gds) $(CHAR_CELLS:%=lef/%.lef) signoff/fulldiff.limits.toml
	$(FULLDIFF) char

lib: char
	cp $(LIBS) lib/

# Verilog specify delays from the committed typical Liberty; committed
# by make verilog
specify: $(CHAR_CELLS:%=build/verilog/%.v)

build/verilog/%.v: verilog/%.v $(TYP_LIB) tcl/specify.tcl tcl/liberty.tcl
	tclsh tcl/specify.tcl $(TYP_LIB) verilog/$*.v $@

verilog: specify
	cp $(CHAR_CELLS:%=build/verilog/%.v) verilog/

# routed block: OpenROAD places and routes, Magic streams the GDS; each
# script ends its log with one "route:" or "stream:" line
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCK_SRC  := $(wildcard block/*.v block/*.sdc block/*.tcl) $(wildcard lef/*.lef)

block: build/block/fulldiff_block.gds

build/block/fulldiff_block.odb: $(BLOCK_SRC)
	@mkdir -p build/block
	@openroad -no_init -no_splash -exit block/route.tcl > build/block/route.log 2>&1; rc=$$?; \
	    line=$$(grep -E '^route: ' build/block/route.log); \
	    echo "$${line:-route: openroad ended with code $$rc and no route: line; see build/block/route.log}"; \
	    [ $$rc -eq 0 ] && [ -f $@ ] && grep -v '^#' build/block/fulldiff_block.rpt

build/block/fulldiff_block.gds: build/block/fulldiff_block.odb $(CELLS:%=build/gds/%.gds) block/stream.tcl
	@PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) block/stream.tcl > build/block/stream.log 2>&1; rc=$$?; \
	    line=$$(grep -E '^stream: ' build/block/stream.log | tail -n 1); \
	    echo "$${line:-stream: magic ended with code $$rc and no stream: line; see build/block/stream.log}"; \
	    [ $$rc -eq 0 ] && [ -f $@ ]

# template datasheet drawing, made from the layout of inv_hv
doc: build/gds/inv_hv.gds
	tclsh doc/draw_cell.tcl build/mag inv_hv > doc/inv_hv_drawing.txt.part
	mv doc/inv_hv_drawing.txt.part doc/inv_hv_drawing.txt
	tclsh doc/splice.tcl doc/template.md doc/inv_hv_drawing.txt

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------
# Vce, reverse VBE and forward VBC of every npn13G2 of cml_xor2_hbt, on
# the extracted netlists: reports/hbt_vce.md; exits 1 past 1.4 V Vce or
# 1.0 V reverse VBE, after writing the report
breakdown: build/gds/cml_xor2_hbt.gds build/gds/bias_hbt.gds
	$(FULLDIFF) breakdown

# cml_xor2_hbt at other tail and follower currents, signoff sim on
# scaled schematic netlists: build/study/tail_study.md
tail-study: build/netlist/cml_xor2_hbt.spice build/netlist/bias_hbt.spice
	tclsh tcl/tail_study.tcl

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
# XOR: two fresh layouts of every cell, layer by layer
xor:
	@rm -rf build/xor
	@for c in $(CELLS); do \
	    $(FULLDIFF) layout $$c -out build/xor/1 >/dev/null || exit 1; \
	    $(FULLDIFF) layout $$c -out build/xor/2 >/dev/null || exit 1; \
	    $(PYTHON_EXE) bin/gds_xor.py build/xor/1/gds/$$c.gds build/xor/2/gds/$$c.gds $$c | tail -1 || exit 1; \
	done

test-tcl:
	tclsh tests/all.tcl

test-py:
	$(PYTHON_EXE) -m pytest -q tests

signoff:
	$(SIGNOFF)

# own tests first, then signoff on what was just built; verdict last
test:
	$(call stage,views,$(MAKE) --no-print-directory netlist layout,60)
	$(call stage,char,$(MAKE) --no-print-directory char specify,300)
	$(call stage,block,$(MAKE) --no-print-directory block,120)
	$(call stage,tcltest,$(MAKE) --no-print-directory test-tcl,120)
	$(call stage,pytest,$(MAKE) --no-print-directory test-py,60)
	$(call stage,xor,$(MAKE) --no-print-directory xor,60)
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true
	$(call stage,signoff,$(SIGNOFF) > build/signoff.log 2>&1; rc=$$?; cat build/signoff.log; (exit $$rc),600)
	@tail -n 1 build/signoff.log

# ----------------------------------------------------------------------
# Measurements outside CI
# ----------------------------------------------------------------------
# template probes: site width (tapped cells 2, 3, 4 tracks wide) and the
# row height without DigiBnd, through signoff's drc
site-probe:
	@rm -rf build/site_probe && mkdir -p build/site_probe
	cd build/site_probe && PDK=ihp-sg13g2 PROBE_OUT=$$PWD magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    ../../tests/cases/site_probe.tcl > magic.log 2>&1
	@! grep FULLDIFF-ERROR build/site_probe/magic.log
	-signoff run tests/cases/site_probe.toml --only drc -v

# C1 of dycml_xor2_hv: Q(VC1) for both orientations at both corners, with
# the kit's models; the parameters go last, where ngspice takes them
C1_CORNERS := typ:mos_tt:25:3.3 slow:mos_ss:125:3.0
c1-charge:
	@for c in $(C1_CORNERS); do \
	    IFS=: read -r name mos temp vdd <<< "$$c"; \
	    dir=build/c1_charge/$$name; rm -rf $$dir; mkdir -p $$dir; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
	    { head -n 1 bench/c1_charge.sp; \
	      echo ".lib cornerMOShv.lib $$mos"; echo ".temp $$temp"; \
	      sed -e '1d' -e '/^\.end$$/d' bench/c1_charge.sp; \
	      echo ".param vdd = $$vdd"; echo ".end"; } > $$dir/run.sp; \
	    (cd $$dir && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { echo "c1-charge: ngspice failed in $$dir"; exit 1; }; \
	    if grep -q "failed" $$dir/run.log; then echo "c1-charge: a measurement failed in $$dir"; exit 1; fi; \
	    echo "== $$name ($$mos, $$temp C, $$vdd V)"; \
	    grep -E '^(q|c)_(gate|chan|ref)_' $$dir/run.log | awk '{print $$1, $$3}'; \
	done

clean:
	rm -rf build
