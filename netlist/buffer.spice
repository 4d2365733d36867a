* inverting buffers and their servo-held bias, hand-written for the default target

* one buffer: M5 from VDD to W driven by Z, M6 from W to VSS held by VG
.subckt inverting_buffer VDD VSS Z W VG units=20
XM5 W Z VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 m={units}
XM6 VSS VG W W sg13_lv_pmos w=20u l=0.5u ng=4 m={units}
.ends

* servo of buffer 2: pMOS pair folded into nMOS cascodes, pMOS output stage
* The output sink runs at a few nA so that VG's node, loaded by C_G,
* carries the dominant pole; its length sets that current.
.subckt servo_p VDD VSS PLUS MINUS OUT NB NC TP sink_length=40u
XTAIL tail TP VDD VDD sg13_lv_pmos w=4u l=0.5u
XPLUS fold_x PLUS tail tail sg13_lv_pmos w=40u l=1u ng=8
XMINUS fold_d MINUS tail tail sg13_lv_pmos w=40u l=1u ng=8
XFOLD_D fold_d NB VSS VSS sg13_lv_nmos w=1u l=2u
XFOLD_X fold_x NB VSS VSS sg13_lv_nmos w=1u l=2u
XCASCODE_D d NC fold_d VSS sg13_lv_nmos w=0.8u l=2u
XCASCODE_X x NC fold_x VSS sg13_lv_nmos w=0.8u l=2u
XLOAD_D d d VDD VDD sg13_lv_pmos w=4u l=1u
XLOAD_X x d VDD VDD sg13_lv_pmos w=4u l=1u
XDRIVE OUT x VDD VDD sg13_lv_pmos w=0.15u l=1u
XSINK OUT NB VSS VSS sg13_lv_nmos w=0.15u l={sink_length}
.ends

* servo of buffer 1: nMOS pair folded into pMOS cascodes, output current divided by a pMOS mirror
* The divider turns the stage current of 0.15 uA into about 15 nA at VG,
* which keeps the pole on C_G dominant without a stage device under 0.15 um wide.
.subckt servo_n VDD VSS PLUS MINUS OUT NB PCAS TP sink_length=40u
XTAIL tail NB VSS VSS sg13_lv_nmos w=0.4u l=2u
XPLUS fold_d PLUS tail VSS sg13_lv_nmos w=0.5u l=4u
XMINUS fold_x MINUS tail VSS sg13_lv_nmos w=0.5u l=4u
XFOLD_D fold_d TP VDD VDD sg13_lv_pmos w=5u l=0.5u
XFOLD_X fold_x TP VDD VDD sg13_lv_pmos w=5u l=0.5u
XCASCODE_D d PCAS fold_d fold_d sg13_lv_pmos w=3u l=0.5u
XCASCODE_X x PCAS fold_x fold_x sg13_lv_pmos w=3u l=0.5u
XLOAD_D d d VSS VSS sg13_lv_nmos w=0.15u l=2u
XLOAD_X x d VSS VSS sg13_lv_nmos w=0.15u l=2u
XSTAGE y x VSS VSS sg13_lv_nmos w=0.15u l=2u
XDIVIDE y y VDD VDD sg13_lv_pmos w=3u l=0.5u
XDRIVE OUT y VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XSINK OUT NB VSS VSS sg13_lv_nmos w=0.15u l={sink_length}
.ends

* IBUF reference, buffer 1's target and the source cascode gate
* The target is one M5 finger at buffer 2's current density, so T1 sits at
* z2's level. PCAS sits two M5 fingers below VDD, which puts the source
* cascode's own source at T1 and its reference's drain voltage.
.subckt buffer_bank VDD VSS IBUF NB T1 PCAS
XREFERENCE_TOP IBUF IBUF NB VSS sg13_lv_nmos w=2u l=2u
XREFERENCE NB NB VSS VSS sg13_lv_nmos w=2u l=2u
XTARGET T1 T1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XTARGET_CASCODE T1 IBUF target_sink VSS sg13_lv_nmos w=2u l=2u
XTARGET_SINK target_sink NB VSS VSS sg13_lv_nmos w=2u l=2u
XCASCODE_UPPER K K VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XCASCODE_LOWER PCAS PCAS K K sg13_lv_pmos w=20u l=0.5u ng=4
XCASCODE_SINK PCAS NB VSS VSS sg13_lv_nmos w=2u l=2u
.ends

* bias branch of buffer 2: source copied from the target, replica, servo, C_G
.subckt buffer_branch_2 VDD VSS TARGET SENSE S VG NB NC T1 PCAS units=40
XSOURCE source T1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XSOURCE_CASCODE S PCAS source source sg13_lv_pmos w=40u l=0.5u ng=8
XREPLICA VSS VG S S sg13_lv_pmos w=20u l=0.5u ng=4
XSERVO VDD VSS TARGET SENSE VG NB NC T1 servo_p
XGATE VG VSS cap_cmim w=18.2u l=18.2u m={units}
.ends

* bias branch of buffer 1: source copied from the target at its own VDS, replica, servo, C_G
.subckt buffer_branch_1 VDD VSS TARGET SENSE S VG NB T1 PCAS units=20
XSOURCE S T1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XREPLICA VSS VG S S sg13_lv_pmos w=20u l=0.5u ng=4
XSERVO VDD VSS TARGET SENSE VG NB PCAS T1 servo_n
XGATE VG VSS cap_cmim w=18.2u l=18.2u m={units}
.ends

* both bias branches from IBUF; the servos sense S through SENSE, which benches may break
.subckt buffer_bias VDD VSS IBUF VREF VG1 VG2
XBANK VDD VSS IBUF NB T1 PCAS buffer_bank
XBRANCH_2 VDD VSS VREF S2 S2 VG2 NB IBUF T1 PCAS buffer_branch_2
XBRANCH_1 VDD VSS T1 S1 S1 VG1 NB T1 PCAS buffer_branch_1
.ends
