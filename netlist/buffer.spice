* servo-held bias of the inverting buffers, hand-written for the default target; the buffers are in vdiba.spice

* servo of buffer 2: pMOS pair folded into nMOS cascodes, pMOS output stage
* The load is 90 repeats of the drive device, so at balance the drive
* carries a ninetieth of the load current; a 0.15 um drive against a 4 um load
* missed that by 38 mV at fast_hot. A weak diode on each side, the shunt,
* sets the first stage's gain near 80, which keeps the loop's unity-gain
* frequency near 70 kHz with a pair at 0.25 uA a side for low noise. The
* sink runs at about 5 nA, so the pole on C_G is dominant; its length sets
* that current.
.subckt servo_p VDD VSS PLUS MINUS OUT NB NC TP sink_length=120u
XTAIL tail TP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
XPLUS fold_x PLUS tail tail sg13_lv_pmos w=40u l=1u ng=8
XMINUS fold_d MINUS tail tail sg13_lv_pmos w=40u l=1u ng=8
XFOLD_D fold_d NB VSS VSS sg13_lv_nmos w=2.8u l=8u
XFOLD_X fold_x NB VSS VSS sg13_lv_nmos w=2.8u l=8u
XCASCODE_D d NC fold_d VSS sg13_lv_nmos w=0.7u l=2u
XCASCODE_X x NC fold_x VSS sg13_lv_nmos w=0.7u l=2u
XLOAD_D d d VDD VDD sg13_lv_pmos w=0.15u l=3u m=90
XLOAD_X x d VDD VDD sg13_lv_pmos w=0.15u l=3u m=90
XSHUNT_D d d VDD VDD sg13_lv_pmos w=0.15u l=5u
XSHUNT_X x x VDD VDD sg13_lv_pmos w=0.15u l=5u
XDRIVE OUT x VDD VDD sg13_lv_pmos w=0.15u l=3u
XSINK OUT NB VSS VSS sg13_lv_nmos w=0.15u l={sink_length}
.ends

* servo of buffer 1: nMOS pair folded into pMOS cascodes, push-pull output
* The sink takes its gate from the load diode d and the drive its current
* from x through a 1:32 divider, so both follow the load current and x
* rests at d. Loads run at 0.2 uA each for 20 mV of margin as diodes at
* fast_hot; the 100 um sink brings the output current down to about 19 nA.
.subckt servo_n VDD VSS PLUS MINUS OUT NB PCAS TP sink_length=100u
XTAIL tail NB VSS VSS sg13_lv_nmos w=0.525u l=2u
XPLUS fold_d PLUS tail VSS sg13_lv_nmos w=1u l=4u
XMINUS fold_x MINUS tail VSS sg13_lv_nmos w=1u l=4u
XFOLD_D fold_d TP VDD VDD sg13_lv_pmos w=15u l=0.5u ng=2
XFOLD_X fold_x TP VDD VDD sg13_lv_pmos w=15u l=0.5u ng=2
XCASCODE_D d PCAS fold_d fold_d sg13_lv_pmos w=12u l=0.5u ng=2
XCASCODE_X x PCAS fold_x fold_x sg13_lv_pmos w=12u l=0.5u ng=2
XLOAD_D d d VSS VSS sg13_lv_nmos w=0.15u l=8u m=3
XLOAD_X x d VSS VSS sg13_lv_nmos w=0.15u l=8u m=3
XSTAGE y x VSS VSS sg13_lv_nmos w=0.15u l=8u m=3
XDIVIDE y y VDD VDD sg13_lv_pmos w=0.15u l=0.75u m=32
XDRIVE OUT y VDD VDD sg13_lv_pmos w=0.15u l=0.75u
XSINK OUT d VSS VSS sg13_lv_nmos w=0.15u l={sink_length}
.ends

* IBUF reference, buffer 1's target and the source cascode gate
* The target is one M5 finger at buffer 2's current density, so T1 sits at
* z2's level. PCAS sits two M5 fingers below VDD, which puts the source
* cascode's own source at T1 and its reference's drain voltage.
.subckt buffer_bank VDD VSS IBUF NB T1 PCAS
XREFERENCE_TOP IBUF IBUF NB VSS sg13_lv_nmos w=1.75u l=2u
XREFERENCE NB NB VSS VSS sg13_lv_nmos w=1.75u l=2u
XTARGET T1 T1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XTARGET_CASCODE T1 IBUF target_sink VSS sg13_lv_nmos w=1.75u l=2u
XTARGET_SINK target_sink NB VSS VSS sg13_lv_nmos w=1.75u l=2u
XCASCODE_UPPER K K VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XCASCODE_LOWER PCAS PCAS K K sg13_lv_pmos w=20u l=0.5u ng=4
XCASCODE_SINK PCAS NB VSS VSS sg13_lv_nmos w=1.75u l=2u
.ends

* bias branch of buffer 2: source copied from the target, replica, servo, C_G
.subckt buffer_branch_2 VDD VSS TARGET SENSE S VG NB NC T1 PCAS units=46
XSOURCE source T1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XSOURCE_CASCODE S PCAS source source sg13_lv_pmos w=20u l=0.5u ng=4
XREPLICA VSS VG S S sg13_lv_pmos w=20u l=0.5u ng=4
XSERVO VDD VSS TARGET SENSE VG NB NC T1 servo_p
XGATE VG VSS cap_cmim w=18.2u l=18.2u m={units}
.ends

* bias branch of buffer 1: source copied from the target at its own VDS, replica, servo, C_G
.subckt buffer_branch_1 VDD VSS TARGET SENSE S VG NB T1 PCAS units=24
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
