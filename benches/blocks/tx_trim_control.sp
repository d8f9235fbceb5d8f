* tx_trim bench analysis: every code 0..12, the PRBS part only (bits 0..253; the first period lets the level
* settle). Prints dc_code<k>_mv (far-end mean over bits 127..253 minus vdd/2) for each code, dc_down_mv
* (minus code 0's), dc_up_mv (code 12's), min_step_mv (smallest rise from one code to the next) and
* monotonic (1 when every step rises). Measures have unique names per run; a failed one stops the run.
.control
set num_threads=1
alterparam code=0
reset
tran 1p 32550p 0 1p
meas tran vh_0 avg v(half) from=16445.0p to=32320.0p
meas tran av_0 avg v(far) from=16445.0p to=32320.0p
let dc_0 = (av_0 - vh_0) * 1000
echo "dc_code0_mv = $&dc_0"
set dcv0 = $&dc_0
alterparam code=1
reset
tran 1p 32550p 0 1p
meas tran vh_1 avg v(half) from=16445.0p to=32320.0p
meas tran av_1 avg v(far) from=16445.0p to=32320.0p
let dc_1 = (av_1 - vh_1) * 1000
echo "dc_code1_mv = $&dc_1"
set dcv1 = $&dc_1
alterparam code=2
reset
tran 1p 32550p 0 1p
meas tran vh_2 avg v(half) from=16445.0p to=32320.0p
meas tran av_2 avg v(far) from=16445.0p to=32320.0p
let dc_2 = (av_2 - vh_2) * 1000
echo "dc_code2_mv = $&dc_2"
set dcv2 = $&dc_2
alterparam code=3
reset
tran 1p 32550p 0 1p
meas tran vh_3 avg v(half) from=16445.0p to=32320.0p
meas tran av_3 avg v(far) from=16445.0p to=32320.0p
let dc_3 = (av_3 - vh_3) * 1000
echo "dc_code3_mv = $&dc_3"
set dcv3 = $&dc_3
alterparam code=4
reset
tran 1p 32550p 0 1p
meas tran vh_4 avg v(half) from=16445.0p to=32320.0p
meas tran av_4 avg v(far) from=16445.0p to=32320.0p
let dc_4 = (av_4 - vh_4) * 1000
echo "dc_code4_mv = $&dc_4"
set dcv4 = $&dc_4
alterparam code=5
reset
tran 1p 32550p 0 1p
meas tran vh_5 avg v(half) from=16445.0p to=32320.0p
meas tran av_5 avg v(far) from=16445.0p to=32320.0p
let dc_5 = (av_5 - vh_5) * 1000
echo "dc_code5_mv = $&dc_5"
set dcv5 = $&dc_5
alterparam code=6
reset
tran 1p 32550p 0 1p
meas tran vh_6 avg v(half) from=16445.0p to=32320.0p
meas tran av_6 avg v(far) from=16445.0p to=32320.0p
let dc_6 = (av_6 - vh_6) * 1000
echo "dc_code6_mv = $&dc_6"
set dcv6 = $&dc_6
alterparam code=7
reset
tran 1p 32550p 0 1p
meas tran vh_7 avg v(half) from=16445.0p to=32320.0p
meas tran av_7 avg v(far) from=16445.0p to=32320.0p
let dc_7 = (av_7 - vh_7) * 1000
echo "dc_code7_mv = $&dc_7"
set dcv7 = $&dc_7
alterparam code=8
reset
tran 1p 32550p 0 1p
meas tran vh_8 avg v(half) from=16445.0p to=32320.0p
meas tran av_8 avg v(far) from=16445.0p to=32320.0p
let dc_8 = (av_8 - vh_8) * 1000
echo "dc_code8_mv = $&dc_8"
set dcv8 = $&dc_8
alterparam code=9
reset
tran 1p 32550p 0 1p
meas tran vh_9 avg v(half) from=16445.0p to=32320.0p
meas tran av_9 avg v(far) from=16445.0p to=32320.0p
let dc_9 = (av_9 - vh_9) * 1000
echo "dc_code9_mv = $&dc_9"
set dcv9 = $&dc_9
alterparam code=10
reset
tran 1p 32550p 0 1p
meas tran vh_10 avg v(half) from=16445.0p to=32320.0p
meas tran av_10 avg v(far) from=16445.0p to=32320.0p
let dc_10 = (av_10 - vh_10) * 1000
echo "dc_code10_mv = $&dc_10"
set dcv10 = $&dc_10
alterparam code=11
reset
tran 1p 32550p 0 1p
meas tran vh_11 avg v(half) from=16445.0p to=32320.0p
meas tran av_11 avg v(far) from=16445.0p to=32320.0p
let dc_11 = (av_11 - vh_11) * 1000
echo "dc_code11_mv = $&dc_11"
set dcv11 = $&dc_11
alterparam code=12
reset
tran 1p 32550p 0 1p
meas tran vh_12 avg v(half) from=16445.0p to=32320.0p
meas tran av_12 avg v(far) from=16445.0p to=32320.0p
let dc_12 = (av_12 - vh_12) * 1000
echo "dc_code12_mv = $&dc_12"
set dcv12 = $&dc_12
let steps = vector(12)
let steps[0] = ($dcv1) - ($dcv0)
let steps[1] = ($dcv2) - ($dcv1)
let steps[2] = ($dcv3) - ($dcv2)
let steps[3] = ($dcv4) - ($dcv3)
let steps[4] = ($dcv5) - ($dcv4)
let steps[5] = ($dcv6) - ($dcv5)
let steps[6] = ($dcv7) - ($dcv6)
let steps[7] = ($dcv8) - ($dcv7)
let steps[8] = ($dcv9) - ($dcv8)
let steps[9] = ($dcv10) - ($dcv9)
let steps[10] = ($dcv11) - ($dcv10)
let steps[11] = ($dcv12) - ($dcv11)
let min_step_mv = minimum(steps)
let monotonic = min_step_mv gt 0
let dc_down_mv = -($dcv0)
let dc_up_mv = ($dcv12)
echo "dc_down_mv = $&dc_down_mv"
echo "dc_up_mv = $&dc_up_mv"
echo "min_step_mv = $&min_step_mv"
echo "monotonic = $&monotonic"
echo "bits = 254"
.endc
