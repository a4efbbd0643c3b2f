* gain from in; meas prints gain_db, corner_hz and bandwidth_hz
ac dec 50 1m 100meg
meas ac gain_db find vdb(out) at=100
let edge = gain_db - 3
meas ac corner_hz when vdb(out)=edge rise=1
meas ac bandwidth_hz when vdb(out)=edge fall=last
meas ac gin_10k find vdb(out) at=10k
meas ac gin_1m find vdb(out) at=1meg
set gin_10k_text = "$&gin_10k"
set gin_1m_text = "$&gin_1m"

* gain from the cell's supply pin
alter @Vin[acmag] = 0
alter @Vsupply[acmag] = 1
ac dec 10 1k 10meg
let supply_gain = db(v(out)/v(vdd_cell))
meas ac gsup_10k find supply_gain at=10k
meas ac gsup_1m find supply_gain at=1meg
let psrr_10k = $gin_10k_text - gsup_10k
let psrr_1m = $gin_1m_text - gsup_1m
alter @Vsupply[acmag] = 0
alter @Vin[acmag] = 1

echo "psrr_10k_db = $&psrr_10k"
echo "psrr_1m_db = $&psrr_1m"
echo "isupply_ua = $isupply_text"
echo "vout_dc_v = $vout_text"
echo "vibias_v = $vibias_text"
echo "hold_pct = $hold_text"
echo "vloc_v = $vloc_text"
echo "vsd_shift_mv = $shift_text"
