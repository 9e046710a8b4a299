* Ratioed mirrors of the primitive matrix, output held at the diode voltage

Vdd vdd 0 {vdd}

* nmirror_1to2
Iin_n12 vdd feed_n12 1u
Vin_n12 feed_n12 in_n12 0
Xn12 in_n12 out_n12 0 nmirror_1to2
Ehold_n12 hold_n12 0 in_n12 0 1
Vout_n12 hold_n12 out_n12 0

* nmirror_1to4
Iin_n14 vdd feed_n14 1u
Vin_n14 feed_n14 in_n14 0
Xn14 in_n14 out_n14 0 nmirror_1to4
Ehold_n14 hold_n14 0 in_n14 0 1
Vout_n14 hold_n14 out_n14 0

* nmirror_2to3
Iin_n23 vdd feed_n23 2u
Vin_n23 feed_n23 in_n23 0
Xn23 in_n23 out_n23 0 nmirror_2to3
Ehold_n23 hold_n23 0 in_n23 0 1
Vout_n23 hold_n23 out_n23 0

* pmirror_1to2
Iin_p12 feed_p12 0 1u
Vin_p12 in_p12 feed_p12 0
Xp12 in_p12 out_p12 vdd pmirror_1to2
Ehold_p12 hold_p12 0 in_p12 0 1
Vout_p12 out_p12 hold_p12 0

* pmirror_1to3
Iin_p13 feed_p13 0 1u
Vin_p13 in_p13 feed_p13 0
Xp13 in_p13 out_p13 vdd pmirror_1to3
Ehold_p13 hold_p13 0 in_p13 0 1
Vout_p13 out_p13 hold_p13 0

.control
set num_threads=1
op

* signed error of each mirror against its drawn ratio
let ratio_n12 = 100 * (i(vout_n12) / i(vin_n12) / 2 - 1)
let ratio_n14 = 100 * (i(vout_n14) / i(vin_n14) / 4 - 1)
let ratio_n23 = 100 * (i(vout_n23) / i(vin_n23) / 1.5 - 1)
let ratio_p12 = 100 * (i(vout_p12) / i(vin_p12) / 2 - 1)
let ratio_p13 = 100 * (i(vout_p13) / i(vin_p13) / 3 - 1)
echo "ratio_nmirror_1to2_pct = $&ratio_n12"
echo "ratio_nmirror_1to4_pct = $&ratio_n14"
echo "ratio_nmirror_2to3_pct = $&ratio_n23"
echo "ratio_pmirror_1to2_pct = $&ratio_p12"
echo "ratio_pmirror_1to3_pct = $&ratio_p13"

* largest magnitude
let worst = abs(ratio_n12)
if abs(ratio_n14) > worst
  let worst = abs(ratio_n14)
end
if abs(ratio_n23) > worst
  let worst = abs(ratio_n23)
end
if abs(ratio_p12) > worst
  let worst = abs(ratio_p12)
end
if abs(ratio_p13) > worst
  let worst = abs(ratio_p13)
end
echo "ratio_error_pct = $&worst"
echo "ratio_dev_pct = $&ratio_n14"
.endc

.end
