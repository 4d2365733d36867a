* servo loop gain, broken at each servo's sense input, a gate, and closed at DC
VDD vdd 0 {supply}
VREF vref 0 {supply/2}
IBUF vdd ibuf_sense {ibuf}
VIBUF ibuf_sense ibuf 0
XBANK vdd 0 ibuf nb t1 pcas buffer_bank
XBRANCH_2 vdd 0 vref sense2 s2 vg2 nb ibuf t1 pcas buffer_branch_2
XBRANCH_1 vdd 0 t1 sense1 s1 vg1 nb ibuf t1 buffer_branch_1
.include hold.cir
.nodeset v(s2)={supply/2} v(s1)={supply*0.74} v(t1)={supply*0.74}
LBREAK_2 s2 sense2 1T
CINJECT_2 sense2 inject2 1
VINJECT_2 inject2 0 dc 0 ac 0
LBREAK_1 s1 sense1 1T
CINJECT_1 sense1 inject1 1
VINJECT_1 inject1 0 dc 0 ac 0

.control
set num_threads=1
foreach servo 2 1
  if $servo = 2
    alter VINJECT_2 ac=1
    alter VINJECT_1 ac=0
  else
    alter VINJECT_2 ac=0
    alter VINJECT_1 ac=1
  end
  ac dec 40 0.1 100meg
  let loop = -v(s$servo) / v(sense$servo)
  let magnitude = db(loop)
  let phase = 180 / pi * cph(loop)
  meas ac dc_db find magnitude at=0.1
  meas ac ugf_hz when magnitude=0
  meas ac phase_ugf find phase when magnitude=0
  let margin = 180 + phase_ugf
  echo "measure servo_{$servo}_dc_db $&dc_db"
  echo "measure servo_{$servo}_ugf_hz $&ugf_hz"
  echo "measure servo_{$servo}_pm_deg $&margin"
end
echo "bench done"
.endc
