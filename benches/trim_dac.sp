trim_dac bench: steered current per code

Vdd vdd 0 {vdd}

* bias cell on 1 uA from a source of 50 MOhm output resistance; one unit is 3 iref/160
Vref vref 0 {vdd}
Iref vref iref 1u
Rref vref iref 50meg
Xbias iref vbt vbt1 vbp vbn vcmi itrim vdd 0 bias

* code from a swept control voltage, pins from static drivers through 10 kOhm
* Half a code is added before each floor: the sweep can land a hair under an integer, which read code 32
* as 31 at ff, 0.95 V, 70 C.
Vcode code 0 0
Bt0 t0s 0 v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
Bt1 t1s 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
Bt2 t2s 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
Bt3 t3s 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
Bt4 t4s 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
Bt5 t5s 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
Rt0 t0s t0 10k
Rt1 t1s t1 10k
Rt2 t2s t2 10k
Rt3 t3s t3 10k
Rt4 t4s t4 10k
Rt5 t5s t5 10k

Xdut t0 t1 t2 t3 t4 t5 trp trn itrim vdd 0 trim_dac

* stand in for the input pair sources, 4 kOhm rppd behind ammeters
* The pair's sources sit near 0.70 V at ss, 0.95 V, 0 C, where the DAC has the least headroom.
.param pair_source=0.70
Vsrc src 0 {pair_source}
XRp trp ap 0 rppd w=1u l=15.3u
XRn trn an 0 rppd w=1u l=15.3u
Vip ap src 0
Vin an src 0

.dc vcode 0 63 1

.control
run

* weigh each bit against code 0
let itrp = i(vip)*1e9
let itrn = i(vin)*1e9
let i0 = itrp[0]
let sum = 0
foreach code 1 2 4 8 16 32
  let sum = sum + itrp[$code] - i0
end
let lsb = sum/63

* take the mid-code step, the total and the ratio to 3 iref/160
let dnl = (itrp[32] - itrp[31])/lsb - 1
let itot = (itrp[63] + itrn[63])/1000
let ibias = 3000/160
let ratio = lsb/ibias
echo "i0_na = $&i0"
echo "lsb_na = $&lsb"
echo "dnl_mid_lsb = $&dnl"
echo "i_total_ua = $&itot"
echo "ibias_na = $&ibias"
echo "mirror_ratio = $&ratio"
.endc
.end
