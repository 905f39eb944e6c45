* fuku_channel leak_linearity: INL with 50 nA on, every charge in the hold
.param trim_code=0 q_fc=100 train=0
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
iq 0 in pulse(0 {(1-train)*q_fc*1e-6} 10n 10p 10p 990p 1)
iq1 0 in pulse(0 {train*25e-6} 120u 10p 10p 990p 1)
iq2 0 in pulse(0 {train*50e-6} 130u 10p 10p 990p 1)
iq3 0 in pulse(0 {train*100e-6} 140u 10p 10p 990p 1)
iq4 0 in pulse(0 {train*150e-6} 150u 10p 10p 990p 1)
iq5 0 in pulse(0 {train*200e-6} 160u 10p 10p 990p 1)
iq6 0 in pulse(0 {train*250e-6} 170u 10p 10p 990p 1)
iq7 0 in pulse(0 {train*300e-6} 180u 10p 10p 990p 1)
* 50 nA after the operating point: with it there, ss found the kit resistor's spurious solution
ileak 0 in pwl(0 0 1u 0 2u {train*50n})
* time points 0.4 ns apart from 35 to 70 ns after each charge, where its peak is
vgrid0 grid0 0 pulse(0 1 110.035u 0.1n 0.1n 0.4n 1n 35)
rgrid0 grid0 0 1k
vgrid1 grid1 0 pulse(0 1 120.035u 0.1n 0.1n 0.4n 1n 35)
rgrid1 grid1 0 1k
vgrid2 grid2 0 pulse(0 1 130.035u 0.1n 0.1n 0.4n 1n 35)
rgrid2 grid2 0 1k
vgrid3 grid3 0 pulse(0 1 140.035u 0.1n 0.1n 0.4n 1n 35)
rgrid3 grid3 0 1k
vgrid4 grid4 0 pulse(0 1 150.035u 0.1n 0.1n 0.4n 1n 35)
rgrid4 grid4 0 1k
vgrid5 grid5 0 pulse(0 1 160.035u 0.1n 0.1n 0.4n 1n 35)
rgrid5 grid5 0 1k
vgrid6 grid6 0 pulse(0 1 170.035u 0.1n 0.1n 0.4n 1n 35)
rgrid6 grid6 0 1k
vgrid7 grid7 0 pulse(0 1 180.035u 0.1n 0.1n 0.4n 1n 35)
rgrid7 grid7 0 1k
vsample sample 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
xdut in out rp trim0 trim1 sample vdd 0 fuku_channel
.save v(out) v(xdut.csa_out)
.include $ROOT/benches/trim_search.inc
* a spurious operating point of the kit resistor stops the deck (signoff/channel.toml, [spice])
.control
alterparam train = 1
reset
tran 1n 190u 0 1u
let op_ok = 0
let op_out = v(out)[0]
let op_csa = v(xdut.csa_out)[0]
if op_out >= 0 and op_out <= 1.3 and op_csa >= 0.3 and op_csa <= 1.2
  let op_ok = 1
end
if op_ok < 0.5
  echo "leak_linearity: a spurious operating point, or none: the output at $&op_out V, the CSA output at $&op_csa V"
  quit 1
end
let leak_points = length(time)
echo "leak_points = $&leak_points"
meas tran lin_b0 find v(out) at=109.999u
echo "lin_baseline_v = $&lin_b0"
set lin_k = 0
foreach lin_q 0 25 50 100 150 200 250 300
  let lin_t = 110e-6 + $lin_k * 10e-6
  let lin_t0 = lin_t - 1e-9
  let lin_t1 = lin_t + 140e-9
  meas tran lin_vb find v(out) at=$&lin_t0
  meas tran lin_vpk max v(out) from=$&lin_t to=$&lin_t1
  let lin_v = lin_vpk - lin_vb + lin_b0
  echo "lin_point $lin_q $&lin_v"
  let lin_next = $lin_k + 1
  set lin_k = $&lin_next
end
.endc
.end
