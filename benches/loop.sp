loop: analog core, differential and common-mode loops broken at the OTA outputs by Tian's method
.param range_b=0 ones=0

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
ven en 0 {vdd}
vrange range 0 {vdd*range_b}

.include core.inc
.include tests/cases/taps_static.inc

.control
* Tian's method, one voltage and one current injection per loop: differential
* (common = 0, the n side in antiphase) and common mode (common = 1). The figures
* are computed from the probe data that each run writes. Only the probe vectors are
* kept, and every plot is dropped once written, to hold the memory down.
save v(outp) v(outn) i(vprbp) i(vprbn)
foreach ones 0 8 16 24 32
  foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    if $tap le $ones
      alter rh$tap = 1k
      alter rl$tap = 1e12
      alter rhb$tap = 1e12
      alter rlb$tap = 1k
    end
  end
  foreach common 0 1
    if $common eq 0
      alter @vprbn[acphase] = 180
      alter @iinjn[acphase] = 180
    else
      alter @vprbn[acphase] = 0
      alter @iinjn[acphase] = 0
    end
    alter @vprbp[acmag] = 1
    alter @vprbn[acmag] = 1
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    ac dec 20 10 1g
    wrdata loop_v_{$common}_{$ones}.txt v(outp) v(outn) i(vprbp) i(vprbn)
    alter @vprbp[acmag] = 0
    alter @vprbn[acmag] = 0
    alter @iinjp[acmag] = 1
    alter @iinjn[acmag] = 1
    ac dec 20 10 1g
    wrdata loop_i_{$common}_{$ones}.txt v(outp) v(outn) i(vprbp) i(vprbn)
    destroy all
  end
end

* Output devices at all-ones, the level the loop ends on: OUTP is the high side
op
let out_high_p_ua = 1e6 * abs(@m.xota.xout_p_p.msky130_fd_pr__pfet_01v8_lvt[id])
let out_high_n_ua = 1e6 * abs(@m.xota.xout_n_p.msky130_fd_pr__nfet_01v8[id])
let out_low_p_ua = 1e6 * abs(@m.xota.xout_p_n.msky130_fd_pr__pfet_01v8_lvt[id])
let out_low_n_ua = 1e6 * abs(@m.xota.xout_n_n.msky130_fd_pr__nfet_01v8[id])
print out_high_p_ua out_high_n_ua out_low_p_ua out_low_n_ua
.endc
.end
