cm_comparator: input offset under device mismatch, by bisection

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/cm_comparator.sp
.temp 27
.param vdd=1.2

* SUPPLIES
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vss vss 0 0

* SENSE NETWORK OF THE CORE
Vcm cm 0 0.6
Xsense_p cm vsense vss rppd w=0.5u l=96u
Xsense_n cm vsense vss rppd w=0.5u l=96u
Xsense_cap vss vsense cap_cmim w=25.8u l=25.8u
Xsense_bottom vsense vss cparasitic c=6f

* TARGET
Vtarget target 0 0.6
Rtarget target vref 1k

* CLOCK
Vpulse clk_in_drive 0 PULSE({vdd} 0 200n 0.2n 0.2n 124.8n 250n)
Rdrive clk_in_drive clk_in 100
Xclock clk clk_in vdig vss sg13g2_inv_1

* DEVICE UNDER TEST
xcmp vdd vss vsense vref clk above cm_comparator

* LOAD
Xload q q_n clk_in above vdig vdig vss sg13g2_dfrbp_1

.option method=gear reltol=1e-4
.save v(above) v(vdd)

.control
set num_threads=1
let samples = 20
let offsets = 0*vector(samples)
let sample = 0
dowhile sample < samples
  let seed = sample + 1
  setseed $&seed
  mc_source
  let low = -0.016
  let high = 0.016
  let step = 0
  * The third decision is read, so the kickback left by the first two is in the result.
  dowhile step < 8
    let middle = 0.5*(low + high)
    let level = 0.6 + middle
    alter vcm dc = $&level
    tran 1n 740n
    meas tran decided find v(above) at=735n
    if decided > 0.5*v(vdd)[0]
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let offset_mv = 0.5e3*(low + high)
  let offsets[sample] = offset_mv
  echo "offset_sample_mv = $&offset_mv"
  let sample = sample + 1
end

let offset_mean_mv = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv)^2)*samples/(samples - 1))
let offset_3sigma_mv = abs(offset_mean_mv) + 3*offset_sigma_mv
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_3sigma_mv = $&offset_3sigma_mv"
.endc

.end
