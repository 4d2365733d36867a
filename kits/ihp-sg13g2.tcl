# read by coogm::kit::load, which gives this script pdk_root and expects a dict named kit

set tech [file join $pdk_root ihp-sg13g2 libs.tech]

dict set kit name ihp-sg13g2
dict set kit supply_nominal 1.2

# simulation
dict set kit spiceinit [file join $tech ngspice .spiceinit]
dict set kit models mos [file join $tech ngspice models cornerMOSlv.lib]
dict set kit models cap [file join $tech ngspice models cornerCAP.lib]
dict set kit models mismatch [file join $tech ngspice models sg13g2_moslv_mismatch.lib]
dict set kit sections mismatch {tt mos_tt_mismatch ss mos_ss_mismatch ff mos_ff_mismatch sf mos_sf_mismatch fs mos_fs_mismatch}
dict set kit sections mos {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
dict set kit sections cap {typ cap_typ wcs cap_wcs bcs cap_bcs}
dict set kit devices nmos sg13_lv_nmos
dict set kit devices pmos sg13_lv_pmos
dict set kit devices mim cap_cmim

# the MOS subcircuits' diffusion lengths, from which they set AD and PD by the finger count
dict set kit diffusion {z1 0.34 z2 0.38}

# layout
dict set kit magicrc [file join $tech magic ihp-sg13g2.magicrc]
dict set kit generators nmos sg13g2::sg13_lv_nmos
dict set kit generators pmos sg13g2::sg13_lv_pmos
dict set kit generators mim sg13g2::cap_cmim
dict set kit grid_um 0.005

# cap_cmim in capacitors_mod.lib: CJ = cap_carea (1.5 fF/um2 typical), CJSW = 40 aF/um
dict set kit mim area_ff_um2 1.5
dict set kit mim perimeter_ff_um 0.04
dict set kit mim side_min_um 2.0
dict set kit mim side_max_um 30.0

# cornerCAP.lib scales the area term by 0.9 and 1.1; cmim_core's temperature terms
dict set kit mim corners {typ 1.0 wcs 1.1 bcs 0.9}
dict set kit mim tc1 3.6e-6
dict set kit mim tc2 2e-9
