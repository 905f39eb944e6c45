* fuku_channel psrr: the output's response to 1 V on vdd at 1 MHz
.param trim_code=0 q_fc=100
vdd vdd 0 dc {vdd} ac 1
* R_P moves with the supply, as on a board; the trim sources do not
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
iq 0 in pulse(0 {q_fc*1e-6} 10n 10p 10p 990p 1)
xdut in out rp trim0 trim1 vdd vdd 0 fuku_channel
.include $ROOT/benches/trim_search.inc
.control
ac dec 20 1k 100meg
meas ac psrr_out_db find vdb(out) at=1e6
let psrr_1mhz_db = -psrr_out_db
echo "psrr_1mhz_db = $&psrr_1mhz_db"
.endc
.end
