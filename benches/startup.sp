onerail-sentry power-up bench
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp

* with the default charge tolerance, the run stopped with 'timestep too small' in an npn13G2 of
* the extracted core at an edge of bgok, at ss_cold and in mismatch samples
.option chgtol=1e-16

* VDDA 0 to {vdd} in 10 us with the rail already at 1.2 V
Vdda vdda_src 0 pwl(0 0 10u {vdd})
Vaon aon_src 0 {vdd_aon}
Vrail rail_src 0 1.2
Vrange range_src 0 0
Vpd pd_src 0 0


* bias probe: one unit NMOS mirror leg on vbn, a single gate of load
* its current is read at the source, which sits at 0 V. read at the drain it also carried the
* current of the 10 fF that cshunt puts on the drain node, and a 50 uV step of vdda in 0.2 ns
* when bgok switched read as a 10 % step of the bias.
Vprobe probe_source 0 0
xprobe vdda xdut.vbn probe_source 0 sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u

.save v(aon_src) v(rst_n) v(xdut.vref) i(vprobe) v(vdda) v(xdut.unready)

.control
* steps up to 50 ns, half a clock period; the timer in icarus keeps its own time
tran 10n 60u 0 50n

* waveform for the datasheet's power-up plot
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdda) v(xdut.vref) v(xdut.unready) v(rst_n)
let vdd_aon = 0
meas tran vdd_aon find v(aon_src) at=1u
let half = vdd_aon / 2

* settled values over the last 4 us
let vref_final = -1
let ibias_final = -1
meas tran vref_final avg v(xdut.vref) from=56u to=60u
meas tran ibias_final avg i(vprobe) from=56u to=60u
let vref_low = 0.99 * vref_final
let vref_high = 1.01 * vref_final
let ibias_low = 0.9 * ibias_final
let ibias_high = 1.1 * ibias_final

* last exit from each band; a band never crossed leaves 0
let t_low = 0
let t_high = 0
let t_blow = 0
let t_bhigh = 0
meas tran t_low when v(xdut.vref)=$&vref_low cross=last
meas tran t_high when v(xdut.vref)=$&vref_high cross=last
meas tran t_blow when i(vprobe)=$&ibias_low cross=last
meas tran t_bhigh when i(vprobe)=$&ibias_high cross=last

let t_release = 1
meas tran t_release when v(rst_n)=$&half rise=1
let ref_settle_us = 1e6 * ((t_low gt t_high) * t_low + (t_high ge t_low) * t_high)
let bias_up_us = 1e6 * ((t_blow gt t_bhigh) * t_blow + (t_bhigh ge t_blow) * t_bhigh)
let release_us = 1e6 * t_release
let release_margin_us = release_us - ref_settle_us

* a reference that never settled reads as 99 us
if (vref_final lt 0.3) | (t_low eq 0)
  let ref_settle_us = 99
end
if (ibias_final le 0) | (t_blow eq 0)
  let bias_up_us = 99
end
if t_release eq 1
  let release_us = 99
  let release_margin_us = -99
end
print ref_settle_us release_us release_margin_us bias_up_us
.endc
.end
