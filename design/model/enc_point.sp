enc_point: one nfet_01v8_lvt at 200 uA behind 10 pF, an ideal CR-RC of 50 ns; ENC from .noise and the transient's gain
* The second simulation of the ENC model (issue 9, "Checks of the model").
* design/model/enc_point.py puts the kit's header for the corner after this title line.
* Bench only: Vd, Vg, H1, E1, the noiseless resistors and the capacitors are ideal. Only X1 makes noise.
*
* X1 W = 100 um, L = 0.35 um, 20 fingers; source and body at ground.
* Vd holds the drain at 0.4 V: the ideal load, and the drain is an ac ground (no Miller on Cgd).
* Vgm (0 V) carries the transistor's own gate current: the gate capacitance from the ac run.
* Cdet 10 pF on the gate; the gate's bias through a noiseless 1 GOhm (pole at 16 Hz).
* Iin: 1 uA for 1 ns, 1 fC in all (rise and fall 0.1 ns, flat 0.9 ns), at 100 ns; ac 1 for the ac run.
* H1: v(h) = rt * i_D, rt = 10 kOhm. CR (C1, R1) and RC (R2, C2) of tau = 50 ns, E1 a unit buffer.

X1 d gx 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=20
Vgm g gx 0
Vd d 0 0.4
Cdet g 0 10p
Rb g gb 1G noisy=0
Vg gb 0 0.55
Iin 0 g dc 0 ac 1 pulse(0 1u 100n 0.1n 0.1n 0.9n)
H1 h 0 Vd -10k
C1 h cr 5p
R1 cr 0 10k noisy=0
E1 buf 0 cr 0 1
R2 buf out 10k noisy=0
C2 out 0 5p

.control
* 1. V_GS for 200 uA: a dc sweep in 1 mV steps, then two Newton steps on the op.
dc Vg 0.2 0.9 1m
meas dc vgs_sweep find v(gb) when i(vd)=-200e-6
set vgs = "$&vgs_sweep"
alter vg dc = $vgs
op
let vnext = $vgs + (200e-6 + i(vd)) / @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]
set vgs = "$&vnext"
alter vg dc = $vgs
op
let vnext = $vgs + (200e-6 + i(vd)) / @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]
set vgs = "$&vnext"
alter vg dc = $vgs

* 2. The operating point. cgg_op is the model's intrinsic cgg (no overlaps).
op
let id = -i(vd)
let vgs_v = v(g)
let gm = @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds = @m.x1.msky130_fd_pr__nfet_01v8_lvt[gds]
let cgg_op = @m.x1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgs_op = @m.x1.msky130_fd_pr__nfet_01v8_lvt[cgs]
let cgd_op = @m.x1.msky130_fd_pr__nfet_01v8_lvt[cgd]
let cgso = @m.x1.msky130_fd_pr__nfet_01v8_lvt[cgso]
let cgdo = @m.x1.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let rt_ohm = -@h1[gain]
print id vgs_v gm gds cgg_op cgs_op cgd_op cgso cgdo rt_ohm

* 3. The gate at 1 MHz, driven by Iin: the transistor's gate capacitance and the whole input's.
ac lin 1 1e6 1e6
let cgg_ac = imag(i(vgm) / v(g)) / (2 * pi * 1e6)
let cin_ac = imag(1 / v(g)) / (2 * pi * 1e6)
print cgg_ac cin_ac

* 4. tau = 50 ns. Output noise, 1 kHz to 10 GHz, 50 points a decade; onoise_total is in V rms
*    (ngspice 45). The summary (last argument 1) keeps each generator's total: the 1/f one is
*    onoise_flicker_v, the channel's thermal one onoise_channel_v.
noise v(out) Iin dec 50 1e3 1e10 1
set noiseplot = $curplot
let onoise_total_v = onoise_total
let onoise_flicker_v = onoise_total.m.x1.msky130_fd_pr__nfet_01v8_lvt.1overf
let onoise_channel_v = onoise_total.m.x1.msky130_fd_pr__nfet_01v8_lvt.id
print onoise_total_v onoise_flicker_v onoise_channel_v

* 5. tau = 50 ns. The charge gain: 1 fC at 100 ns; the peak minus the baseline before the pulse.
option reltol=1e-6 abstol=1e-15 vntol=1e-12
tran 0.05n 400n 0 0.05n
meas tran base_v avg v(out) from=50n to=99n
meas tran top_v max v(out) from=100n to=400n
meas tran t_top max_at v(out) from=100n to=400n
let t_peak_ns = t_top * 1e9
let peak_v = top_v - base_v
let gain_v_e = peak_v / (1e-15 / 1.602176634e-19)
let sim_enc_e = {$noiseplot}.onoise_total_v / gain_v_e
print t_peak_ns peak_v gain_v_e sim_enc_e

* 6. The same at tau = 5 us (C1, C2 500 pF), where the 1/f noise is about half of ENC^2.
alter c1 = 500p
alter c2 = 500p
noise v(out) Iin dec 50 1e3 1e10 1
set noiseplot = $curplot
let onoise_total_long_v = onoise_total
let onoise_flicker_long_v = onoise_total.m.x1.msky130_fd_pr__nfet_01v8_lvt.1overf
let onoise_channel_long_v = onoise_total.m.x1.msky130_fd_pr__nfet_01v8_lvt.id
print onoise_total_long_v onoise_flicker_long_v onoise_channel_long_v
tran 1n 20u 0 1n
meas tran base_long_v avg v(out) from=50n to=99n
meas tran top_long_v max v(out) from=100n to=20u
meas tran t_top_long max_at v(out) from=100n to=20u
let t_peak_long_ns = t_top_long * 1e9
let peak_long_v = top_long_v - base_long_v
let gain_long_v_e = peak_long_v / (1e-15 / 1.602176634e-19)
let sim_enc_long_e = {$noiseplot}.onoise_total_long_v / gain_long_v_e
print t_peak_long_ns peak_long_v gain_long_v_e sim_enc_long_e
.endc
.end
