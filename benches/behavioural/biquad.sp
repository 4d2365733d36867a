VDIBA universal biquad with ideal VDIBAs, all five functions

* the worked example of Voltage Mode Universal Filter Using VDIBA, Section V
.param gm1=656.01u gm2=656.01u c1=30p c2=15p
.param beta1=1 beta2=1

* coefficients of vin on VIN1, VIN2 and VIN3, set per function from Table I
.param k1=0 k2=0 k3=1

* ideal VDIBA: Iz = gm (Vp - Vn) into z, Vw = -beta Vz
.subckt vdiba vp vn z w gm=1m beta=1
gz 0 z vp vn {gm}
ew w 0 z 0 {-beta}
.ends

* inputs, with the signal reference at 0 V
vin in 0 dc 0 ac 1
e1 vin1 0 in 0 {k1}
e2 vin2 0 in 0 {k2}
e3 vin3 0 in 0 {k3}

* A1 integrates on C1, A2 on C2, OUT is A2's w
xa1 vin3 out z1 w1 vdiba gm={gm1} beta={beta1}
c1 z1 vin1 {c1}
xa2 w1 z2 z2 out vdiba gm={gm2} beta={beta2}
c2 z2 vin2 {c2}

.control
set num_threads=1

* every pair of beta1 and beta2, both unequal orders included
foreach b1 1 0.9
  foreach b2 1 0.9
    alterparam beta1 = $b1
    alterparam beta2 = $b2

    * LP: f0 where the phase is 90 degrees from its DC phase, Q as the gain there over DC
    alterparam k1 = 0
    alterparam k2 = 0
    alterparam k3 = 1
    reset
    ac dec 1000 1k 10g
    meas ac f0 when vp(out)=-1.5707963267948966
    meas ac low find vm(out) at=1k
    meas ac peak find vm(out) at=$&f0
    meas ac gain find vdb(out) at=1k
    meas ac real find vr(out) at=1k
    let q = peak / low
    set lp_f0 = "$&f0"
    echo "measure lp $b1 $b2 f0_hz $&f0 q $&q gain_hz 1e3 gain_db $&gain real $&real"
    destroy all

    * HP: passband gain and sign far above f0
    alterparam k2 = 1
    alterparam k3 = 0
    reset
    ac dec 1000 1k 10g
    meas ac gain find vdb(out) at=1g
    meas ac real find vr(out) at=1g
    echo "measure hp $b1 $b2 gain_hz 1e9 gain_db $&gain real $&real"
    destroy all

    * BP: centre where the response is real, gain and sign at LP's f0
    alterparam k1 = 1
    alterparam k2 = 0
    reset
    ac dec 1000 1k 10g
    meas ac centre when vi(out)=0
    meas ac gain find vdb(out) at=$lp_f0
    meas ac real find vr(out) at=$lp_f0
    echo "measure bp $b1 $b2 centre_hz $&centre gain_hz $lp_f0 gain_db $&gain real $&real"
    destroy all

    * BR: the notch is the one zero crossing of the imaginary part
    alterparam k1 = 0
    alterparam k2 = 1
    alterparam k3 = -1
    reset
    ac dec 1000 1k 10g
    meas ac notch when vi(out)=0
    meas ac gain find vdb(out) at=1k
    meas ac real find vr(out) at=1k
    echo "measure br $b1 $b2 notch_hz $&notch gain_hz 1e3 gain_db $&gain real $&real"
    destroy all

    * AP: gain at LP's f0, where beta below 1 makes it dip, and gain and sign at 1 kHz
    alterparam k1 = 1
    reset
    ac dec 1000 1k 10g
    meas ac dip find vdb(out) at=$lp_f0
    meas ac gain find vdb(out) at=1k
    meas ac real find vr(out) at=1k
    echo "measure ap $b1 $b2 gain_f0_hz $lp_f0 gain_f0_db $&dip gain_hz 1e3 gain_db $&gain real $&real"
    destroy all
  end
end
echo "bench done"
.endc
.end
