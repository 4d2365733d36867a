SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

COOGM := bin/coogm
LEAVES := pair_quad mirror_unit_n mirror_unit_p cmim_unit guard_frame
LEAF_GDS := $(LEAVES:%=build/gds/%.gds)
DRIVER := bin/coogm lib/coogm/layout.tcl lib/coogm/kit.tcl cells/leaf.tcl kits/ihp-sg13g2.tcl
CHARACTERISER := bin/coogm lib/coogm/tables.tcl lib/coogm/limits.tcl lib/coogm/toml.tcl lib/coogm/kit.tcl \
	kits/ihp-sg13g2.tcl signoff/vdiba_biquad.limits.toml
SIZER := bin/coogm lib/coogm/sizer.tcl lib/coogm/model.tcl lib/coogm/noise.tcl lib/coogm/netlist.tcl \
	lib/coogm/bias.tcl kits/ihp-sg13g2.tcl specs/vdiba_biquad.tcl build/tables/built

.PHONY: all layout tables sizing netlist netlist-copy behavioural buffer signoff mc test unit clean

all: layout tables sizing netlist signoff

layout: $(LEAF_GDS)

build/gds/pair_quad.gds: cells/pair_quad.tcl $(DRIVER)
	$(COOGM) layout pair_quad

build/gds/mirror_unit_n.gds: cells/mirror_unit.tcl $(DRIVER)
	$(COOGM) layout mirror_unit -name mirror_unit_n type n

build/gds/mirror_unit_p.gds: cells/mirror_unit.tcl $(DRIVER)
	$(COOGM) layout mirror_unit -name mirror_unit_p type p

build/gds/cmim_unit.gds: cells/cmim_unit.tcl $(DRIVER)
	$(COOGM) layout cmim_unit

build/gds/guard_frame.gds: cells/guard_frame.tcl $(DRIVER)
	$(COOGM) layout guard_frame

# one ngspice process per corner, as many at once as there are cores
tables: build/tables/built

build/tables/built: $(CHARACTERISER)
	$(COOGM) characterise
	touch $@

# the biquad and its VDIBA sized from the tables at every corner of the limits
sizing: build/sizing/vdiba_biquad.tcl

build/sizing/vdiba_biquad.tcl: $(SIZER)
	$(COOGM) size

# the netlists in netlist/ and the generated decks in benches/ are committed
# copies of these, which signoff's rebuilt check holds equal; netlist-copy
# renews them
netlist: build/netlist/vdiba.spice

build/netlist/vdiba.spice: build/sizing/vdiba_biquad.tcl lib/coogm/netlist.tcl lib/coogm/bias.tcl
	$(COOGM) netlist

netlist-copy: netlist
	cp build/netlist/vdiba.spice build/netlist/vdiba_biquad.spice netlist/
	cp build/netlist/gm_ota.sp build/netlist/op.sp build/netlist/ac_lp.sp build/netlist/noise_lp.sp benches/

behavioural:
	$(COOGM) behavioural

# every buffer bench at every corner of the limits, power-up at slow_cold and
# fast_hot only
buffer:
	$(COOGM) buffer

signoff: layout sizing netlist
	signoff run signoff/vdiba_biquad.toml

# 300 mismatch samples of ac_lp at every corner, judged against the limits'
# rows, report in build/mc/report.txt
mc: netlist
	$(COOGM) mc

unit: layout tables sizing netlist
	tclsh tests/all.tcl

test: unit
	$(MAKE) signoff

clean:
	rm -rf build
