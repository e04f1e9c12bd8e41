lup_apd_buf_x1 against lup_ecl_buf_x1 at equal tail current, one driver, 100 fF loads, isolated edges then a 1 GHz clock
.include bias_ideal.inc

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
vapd vcc vcc_apd 0
vecl vcc vcc_ecl 0
vvee vee 0 0
xbias vcc 0 vcs vcas vbb vr lup_bias_ideal

* STIMULUS: a rise at 2 ns, a fall at 5 ns, then a 1 GHz clock from 8 ns
vctl ctl 0 pwl(0 -1 2n -1 2.02n 1 5n 1 5.02n -1)
vclk clk 0 pulse(-1 1 8n 20p 20p 480p 1n)
bin in 0 v = v(vbb) + 0.15*(time < 8e-9 ? v(ctl) : v(clk))
bin_n in_n 0 v = v(vbb) - 0.15*(time < 8e-9 ? v(ctl) : v(clk))

* ONE DRIVER FOR BOTH
xdrv in in_n d d_n vcc 0 0 vcs vcas vbb vr lup_ecl_buf_x1
xapd d d_n z z_n vcc_apd 0 vee vcs vcas vbb vr lup_apd_buf_x1
xecl d d_n y y_n vcc_ecl 0 0 vcs vcas vbb vr lup_ecl_buf_x1
cz z 0 100f
czn z_n 0 100f
cy y 0 100f
cyn y_n 0 100f

* VR REGULATOR
* A stage that returns Q2 to VR adds the regulator's standing current per cell to its supply.
.param vr_share=0
.csparam vr_share={vr_share}

.control
set num_threads=1
save all @q.xapd.xqin.qnpn13g2[ie] @q.xapd.xqinn.qnpn13g2[ie] @q.xecl.xqin.qnpn13g2[ie] @q.xecl.xqinn.qnpn13g2[ie]
tran 0.5p 18n 0 1p

* tail currents before the first edge
let tail_apd = -@q.xapd.xqin.qnpn13g2[ie] - @q.xapd.xqinn.qnpn13g2[ie]
let tail_ecl = -@q.xecl.xqin.qnpn13g2[ie] - @q.xecl.xqinn.qnpn13g2[ie]
meas tran ta avg tail_apd from=1.5n to=1.95n
meas tran te avg tail_ecl from=1.5n to=1.95n
let mismatch = abs(ta - te)/te*100
echo "tail_mismatch_pct = $&mismatch"

* mean delay of both outputs at 50 % of their own swing, isolated edges
meas tran dl1 find v(d) at=1.95n
meas tran dh find v(d) at=4.95n
meas tran dl2 find v(d) at=7.95n
meas tran dnh1 find v(d_n) at=1.95n
meas tran dnl find v(d_n) at=4.95n
meas tran dnh2 find v(d_n) at=7.95n
let dr = (dl1 + dh)/2
let df = (dh + dl2)/2
let dnf = (dnh1 + dnl)/2
let dnr = (dnl + dnh2)/2

meas tran zl1 find v(z) at=1.95n
meas tran zh find v(z) at=4.95n
meas tran zl2 find v(z) at=7.95n
meas tran znh1 find v(z_n) at=1.95n
meas tran znl find v(z_n) at=4.95n
meas tran znh2 find v(z_n) at=7.95n
let zr = (zl1 + zh)/2
let zf = (zh + zl2)/2
let znf = (znh1 + znl)/2
let znr = (znl + znh2)/2
meas tran apd_r1 trig v(d) val=$&dr rise=1 targ v(z) val=$&zr rise=1
meas tran apd_f1 trig v(d) val=$&df fall=1 targ v(z) val=$&zf fall=1
meas tran apd_f2 trig v(d_n) val=$&dnf fall=1 targ v(z_n) val=$&znf fall=1
meas tran apd_r2 trig v(d_n) val=$&dnr rise=1 targ v(z_n) val=$&znr rise=1

meas tran yl1 find v(y) at=1.95n
meas tran yh find v(y) at=4.95n
meas tran yl2 find v(y) at=7.95n
meas tran ynh1 find v(y_n) at=1.95n
meas tran ynl find v(y_n) at=4.95n
meas tran ynh2 find v(y_n) at=7.95n
let yr = (yl1 + yh)/2
let yf = (yh + yl2)/2
let ynf = (ynh1 + ynl)/2
let ynr = (ynl + ynh2)/2
meas tran ecl_r1 trig v(d) val=$&dr rise=1 targ v(y) val=$&yr rise=1
meas tran ecl_f1 trig v(d) val=$&df fall=1 targ v(y) val=$&yf fall=1
meas tran ecl_f2 trig v(d_n) val=$&dnf fall=1 targ v(y_n) val=$&ynf fall=1
meas tran ecl_r2 trig v(d_n) val=$&dnr rise=1 targ v(y_n) val=$&ynr rise=1

let ratio = (apd_r1 + apd_f1 + apd_r2 + apd_f2)/(ecl_r1 + ecl_f1 + ecl_r2 + ecl_f2)
echo "delay_ratio = $&ratio"

* the same on the seventh cycle of the clock, with the isolated edges' thresholds
meas tran apd_c1 trig v(d) val=$&dr rise=1 td=14n targ v(z) val=$&zr rise=1 td=14n
meas tran apd_c2 trig v(d) val=$&df fall=1 td=14n targ v(z) val=$&zf fall=1 td=14n
meas tran apd_c3 trig v(d_n) val=$&dnf fall=1 td=14n targ v(z_n) val=$&znf fall=1 td=14n
meas tran apd_c4 trig v(d_n) val=$&dnr rise=1 td=14n targ v(z_n) val=$&znr rise=1 td=14n
meas tran ecl_c1 trig v(d) val=$&dr rise=1 td=14n targ v(y) val=$&yr rise=1 td=14n
meas tran ecl_c2 trig v(d) val=$&df fall=1 td=14n targ v(y) val=$&yf fall=1 td=14n
meas tran ecl_c3 trig v(d_n) val=$&dnf fall=1 td=14n targ v(y_n) val=$&ynf fall=1 td=14n
meas tran ecl_c4 trig v(d_n) val=$&dnr rise=1 td=14n targ v(y_n) val=$&ynr rise=1 td=14n
let clock_ratio = (apd_c1 + apd_c2 + apd_c3 + apd_c4)/(ecl_c1 + ecl_c2 + ecl_c3 + ecl_c4)
echo "clock_delay_ratio = $&clock_ratio"

* average supply current over eight cycles of the clock
meas tran ia avg i(vapd) from=10n to=18n
meas tran ie avg i(vecl) from=10n to=18n
let supply = (ia + vr_share)/ie
echo "supply_ratio = $&supply"
let apd_ma = (ia + vr_share)*1e3
let ecl_ma = ie*1e3
echo "supply_apd_ma = $&apd_ma"
echo "supply_ecl_ma = $&ecl_ma"
.endc
.end
