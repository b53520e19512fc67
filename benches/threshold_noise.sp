* rds_bcmp threshold noise, an estimate from .noise at the slave's trip point

Vrail vdd 0 {vdd}
Vbench vbench 0 {vdd}

* trim code 8 and power-down through kit buffers from the bench supply
Vhi hi 0 {vdd}
Vlo lo 0 0
Xd0 trim0 lo vbench 0 sg13g2_buf_1
Xd1 trim1 lo vbench 0 sg13g2_buf_1
Xd2 trim2 lo vbench 0 sg13g2_buf_1
Xd3 trim3 hi vbench 0 sg13g2_buf_1
Xdb0 trimb0 hi vbench 0 sg13g2_buf_1
Xdb1 trimb1 hi vbench 0 sg13g2_buf_1
Xdb2 trimb2 hi vbench 0 sg13g2_buf_1
Xdb3 trimb3 lo vbench 0 sg13g2_buf_1
Xdpd pd lo vbench 0 sg13g2_buf_1
Xdpdb pdb hi vbench 0 sg13g2_buf_1

* The tap source is noiseless, so all the noise at the slave output comes from the cell
Vtap tap 0 dc {vdd/2} ac 1
Xdut vdd 0 tap pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb rds_bcmp
Cload qb 0 10f

.control
* every vector is kept, since a save list leaves the noise analysis nothing to write
op
let half = v(vdd)/2
let from = half - 0.25
let to = half + 0.25
set half_text = $&half
set from_text = $&from
set to_text = $&to
dc Vtap $from_text $to_text 0.1m
meas dc trip find v(tap) when v(qb)=$half_text cross=1
set trip_text = $&trip
alter Vtap dc = $trip_text
ac lin 1 1k 1k
let gain_so = abs(v(xdut.so))
set gain_text = $&gain_so
* integrated from 1 kHz to 10 GHz, with the DC gain from the tap to the slave output
noise v(xdut.so) Vtap dec 20 1k 10g
setplot noise2
let threshold_noise_uv = onoise_total/$gain_text*1e6
let trip_mv = $trip_text*1000
echo "trip_mv = $&trip_mv"
echo "gain = $gain_text"
echo "threshold_noise_uv = $&threshold_noise_uv"
.endc
.end
