buffer noise at W, typical, mos_tt, 1.2 V, 27 C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param supply=1.2
VDD vdd 0 {supply}

.include buffers.cir

.control
* Set one thread before the first analysis, since ngspice starts two OpenMP
* threads when num_threads is unset.
set num_threads=1

echo "densities in nV per root hertz at 100k and 2Meg, rms in uV from 10 kHz to 20 MHz"
echo "buffer cgate_pf rgate point m5 m6 replica sink reference resistor beyond_m5_m6 total replica_over_m5_m6"

* plain VG, 10 pF on VG, and a 1 Meg filter into 10 pF or 1 pF
* Select the cases in one condition, since continue inside nested foreach
* loops ends both loops in ngspice 45.
foreach cgate_pf 0 10 1
  foreach rgate 1m 1Meg
    if ($cgate_pf = 10) or ($cgate_pf = 0 and $rgate < 1) or ($cgate_pf = 1 and $rgate > 1)
      alterparam cgate_pf=$cgate_pf
      alterparam rgate=$rgate
      reset
      op

      foreach buffer 2 1

        * spot densities
        foreach point 100k 2Meg
          noise v(w$buffer) vac_$buffer lin 1 $point $point 1
          let m5 = onoise_n.xm5_1.nsg13_lv_pmos^2 + onoise_n.xm5_2.nsg13_lv_pmos^2
          let m6 = onoise_n.xm6_1.nsg13_lv_pmos^2 + onoise_n.xm6_2.nsg13_lv_pmos^2
          let replica = onoise_n.xreplica_2.nsg13_lv_pmos^2 + onoise_n.xreplica_1a.nsg13_lv_pmos^2 + onoise_n.xreplica_1b.nsg13_lv_pmos^2
          let sink = onoise_n.xsink_2a.nsg13_lv_nmos^2 + onoise_n.xsink_2b.nsg13_lv_nmos^2 + onoise_n.xsink_1.nsg13_lv_nmos^2
          let reference = onoise_n.xreference.nsg13_lv_nmos^2
          let resistor = onoise_rgate_1^2 + onoise_rgate_2^2
          let total = onoise_spectrum^2
          let beyond_m5_m6 = total - m5 - m6
          let ratio = floor(100 * replica / (m5 + m6) + 0.5) / 100
          set row = "$buffer $cgate_pf $rgate $point"
          foreach group m5 m6 replica sink reference resistor beyond_m5_m6 total
            let value = floor(10 * sqrt($group) * 1e9 + 0.5) / 10
            set row = "$row $&value"
          end
          echo "$row $&ratio"
        end

        * band from 10 kHz to 20 MHz
        noise v(w$buffer) vac_$buffer dec 50 10k 20Meg 1
        setplot previous
        let m5 = integ(onoise_n.xm5_1.nsg13_lv_pmos^2 + onoise_n.xm5_2.nsg13_lv_pmos^2)
        let m6 = integ(onoise_n.xm6_1.nsg13_lv_pmos^2 + onoise_n.xm6_2.nsg13_lv_pmos^2)
        let replica = integ(onoise_n.xreplica_2.nsg13_lv_pmos^2 + onoise_n.xreplica_1a.nsg13_lv_pmos^2 + onoise_n.xreplica_1b.nsg13_lv_pmos^2)
        let sink = integ(onoise_n.xsink_2a.nsg13_lv_nmos^2 + onoise_n.xsink_2b.nsg13_lv_nmos^2 + onoise_n.xsink_1.nsg13_lv_nmos^2)
        let reference = integ(onoise_n.xreference.nsg13_lv_nmos^2)
        let resistor = integ(onoise_rgate_1^2 + onoise_rgate_2^2)
        let total = integ(onoise_spectrum^2)
        let beyond_m5_m6 = total - m5 - m6
        let last = length(total) - 1
        let ratio = floor(100 * replica[$&last] / (m5[$&last] + m6[$&last]) + 0.5) / 100
        set row = "$buffer $cgate_pf $rgate band"
        foreach group m5 m6 replica sink reference resistor beyond_m5_m6 total
          let band = $group
          let value = floor(10 * sqrt(band[$&last]) * 1e6 + 0.5) / 10
          set row = "$row $&value"
        end
        echo "$row $&ratio"
      end
    end
  end
end
.endc
.end
