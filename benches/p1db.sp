* ostmix p1db: 60 GHz USB output power at IF -30 dBm and four levels up to 0 dBm
.include harness.sp
.option method=gear reltol=1e-4
.csparam lo_hz={flo}
.save v(rf_p) v(rf_n)

.control
set wr_singlescale
set wr_vecnames
echo "period 2e-9" > stimulus.txt
echo "f_if 1e9" >> stimulus.txt
echo "f_lo $&lo_hz" >> stimulus.txt
echo "load_ohm 100" >> stimulus.txt

let run = 0
foreach level -30 -18 -12 -6 0
  alterparam pif_dbm=$level
  reset
  tran 0.5p 8n 0 0.5p
  set k = "$&run"
  wrdata rf_{$k}.txt v(rf_p) v(rf_n)
  echo "if_dbm_$k $&pif_level" >> stimulus.txt
  let run = run + 1
end
.endc
