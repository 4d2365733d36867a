buffer noise at W, typical, mos_tt, 1.2 V, 27 C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param supply=1.2
VDD vdd 0 {supply}

.include buffers.cir

.control
echo "buffer cvg_f group nv_per_rthz_100k nv_per_rthz_2meg uv_rms_10k_20meg"

foreach cvg 0 10p
  alterparam cvg=$cvg
  reset
  op

  foreach buffer 2 1

    * densities at two spot frequencies
    foreach frequency 100k 2Meg
      noise v(w$buffer) vac_$buffer lin 1 $frequency $frequency 1
      let m5 = onoise_n.xm5_1.nsg13_lv_pmos^2 + onoise_n.xm5_2.nsg13_lv_pmos^2
      let m6 = onoise_n.xm6_1.nsg13_lv_pmos^2 + onoise_n.xm6_2.nsg13_lv_pmos^2
      let replica = onoise_n.xreplica_2.nsg13_lv_pmos^2 + onoise_n.xreplica_1a.nsg13_lv_pmos^2 + onoise_n.xreplica_1b.nsg13_lv_pmos^2
      let sink = onoise_n.xsink_2a.nsg13_lv_nmos^2 + onoise_n.xsink_2b.nsg13_lv_nmos^2 + onoise_n.xsink_1.nsg13_lv_nmos^2
      let reference = onoise_n.xreference.nsg13_lv_nmos^2
      let total = onoise_spectrum^2
      foreach group m5 m6 replica sink reference total
        let density = floor(10 * sqrt($group) * 1e9 + 0.5) / 10
        set density_{$group}_$frequency = "$&density"
      end
      let ratio = floor(100 * replica / (m5 + m6) + 0.5) / 100
      set ratio_$frequency = "$&ratio"
    end

    * integrated from 10 kHz to 20 MHz
    noise v(w$buffer) vac_$buffer dec 50 10k 20Meg 1
    setplot previous
    let m5 = integ(onoise_n.xm5_1.nsg13_lv_pmos^2 + onoise_n.xm5_2.nsg13_lv_pmos^2)
    let m6 = integ(onoise_n.xm6_1.nsg13_lv_pmos^2 + onoise_n.xm6_2.nsg13_lv_pmos^2)
    let replica = integ(onoise_n.xreplica_2.nsg13_lv_pmos^2 + onoise_n.xreplica_1a.nsg13_lv_pmos^2 + onoise_n.xreplica_1b.nsg13_lv_pmos^2)
    let sink = integ(onoise_n.xsink_2a.nsg13_lv_nmos^2 + onoise_n.xsink_2b.nsg13_lv_nmos^2 + onoise_n.xsink_1.nsg13_lv_nmos^2)
    let reference = integ(onoise_n.xreference.nsg13_lv_nmos^2)
    let total = integ(onoise_spectrum^2)
    let last = length(total) - 1
    foreach group m5 m6 replica sink reference total
      let rms = floor(10 * sqrt($group[last]) * 1e6 + 0.5) / 10
      echo "$buffer $cvg $group $density_{$group}_100k $density_{$group}_2Meg $&rms"
    end
    let ratio = floor(100 * replica[last] / (m5[last] + m6[last]) + 0.5) / 100
    echo "$buffer $cvg replica/(m5+m6) $ratio_100k $ratio_2Meg $&ratio"
  end
end
.endc
.end
