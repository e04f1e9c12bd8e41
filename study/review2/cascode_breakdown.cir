Cascode VCE with one side off, VCAS nominal and 30 mV low, -40 C, 3.465 V, slow
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.include one_level.inc

.temp -40

.param level_shift_current=1m

Vvcc vcc 0 3.465
Vvcas vcc cas 0.45

* DRIVING FOLLOWERS
Vbase_in vcc base_in dc 0 pulse(0 0.30 100p 10p 10p 190p 400p)
Vbase_inb vcc base_inb dc 0.30 pulse(0.30 0 100p 10p 10p 190p 400p)
Vbase_bb vcc base_bb 0.15
Xdrive_in vcc base_in in 0 npn13G2 Nx=1
Xdrive_inb vcc base_inb inb 0 npn13G2 Nx=1
Xdrive_bb vcc base_bb bb 0 npn13G2 Nx=1
Idrive_in in 0 1m
Idrive_inb inb 0 1m
Idrive_bb bb 0 1m

Xcell vcc cas bb in inb out outb tail one_level
Itail tail 0 1m

.control
set num_threads=1
set numdgt=4

foreach drop 450 480
  let cascode_drop = $drop * 1e-3
  alter vvcas dc=$&cascode_drop

  op
  let vce_off_static_drop$drop = v(out) - v(xcell.mid_out)
  let vce_on_static_drop$drop = v(outb) - v(xcell.mid_outb)
  print vce_off_static_drop$drop vce_on_static_drop$drop

  tran 0.1p 0.6n 0 0.1p
  let vce_out = v(out) - v(xcell.mid_out)
  let vce_outb = v(outb) - v(xcell.mid_outb)
  let vce_cascode_peak_drop$drop = max(vecmax(vce_out), vecmax(vce_outb))
  let vce_mid_peak_drop$drop = max(vecmax(v(xcell.mid_out) - v(xcell.low_out)), vecmax(v(xcell.mid_outb) - v(xcell.low_outb)))
  let vce_input_peak_drop$drop = max(vecmax(v(xcell.low_out) - v(tail)), vecmax(v(xcell.low_outb) - v(tail)))
  print vce_cascode_peak_drop$drop vce_mid_peak_drop$drop vce_input_peak_drop$drop
end
.endc
.end
