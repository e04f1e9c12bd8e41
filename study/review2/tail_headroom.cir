Tail node and sg13_lv_nmos tail current, differential and single-ended drive, -40 C, 3.135 V, slow
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerMOSlv.lib mos_ss
.include one_level.inc

.temp -40

.param follower_current=1m
.param level_shift_current={follower_current}

Vvcc vcc 0 3.135
Vvcas vcc cas 0.45

* DRIVING FOLLOWERS
Vbase_in vcc base_in 0
Vbase_inb vcc base_inb 0.30
Vbase_bb vcc base_bb 0.15
Xdrive_in vcc base_in in 0 npn13G2 Nx=1
Xdrive_inb vcc base_inb inb 0 npn13G2 Nx=1
Xdrive_bb vcc base_bb bb 0 npn13G2 Nx=1
Idrive_in in 0 {follower_current}
Idrive_inb inb 0 {follower_current}
Idrive_bb bb 0 {follower_current}

Xcell vcc cas bb in inb out outb tail one_level

* TAIL
Itail tail 0 1m
Vsense tail drain 0
Xtail drain vcs 0 0 sg13_lv_nmos w=20u l=0.5u ng=4
Vvcs vcs 0 0

.control
set num_threads=1
set numdgt=4

foreach microamps 1000 500 150
  let current = $microamps * 1e-6
  alterparam follower_current = $&current
  reset

  * ideal tail
  alter itail dc=1m
  alter vvcs dc=0
  alter vbase_in dc=0
  alter vbase_inb dc=0.30
  op
  let tail_differential_ua$microamps = v(tail)
  print tail_differential_ua$microamps
  alter vbase_in dc=0.30
  alter vbase_inb dc=0.15
  op
  let tail_single_ended_ua$microamps = v(tail)
  print tail_single_ended_ua$microamps

  * MOS tail, gate set for 1 mA under differential drive
  alter itail dc=0
  alter vbase_in dc=0
  alter vbase_inb dc=0.30
  dc vvcs 0.4 1.0 0.0005
  meas dc vcs_ua$microamps find v(vcs) when i(vsense)=1m
  let gate = vcs_ua$microamps
  alter vvcs dc=$&gate
  op
  let mos_drain_differential_ua$microamps = v(tail)
  print mos_drain_differential_ua$microamps
  alter vbase_in dc=0.30
  alter vbase_inb dc=0.15
  op
  let mos_drain_single_ended_ua$microamps = v(tail)
  let mos_current_single_ended_ua$microamps = i(vsense)
  print mos_drain_single_ended_ua$microamps mos_current_single_ended_ua$microamps
end
.endc
.end
