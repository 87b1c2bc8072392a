* switch: on-resistance and off leakage of gf_cal_switch
vdd vdd 0 {vdd}
vss vss 0 0
von en 0 {vdd}
voff enb 0 0

* on: 100 nA forced through, the drop read at three levels
vlev lev 0 0.6
xon lev b en enb vdd vss gf_cal_switch
ion b 0 100n

* off: 0.3 V across, the current read in the source
vhi hi 0 0.9
vlo lo 0 0.6
xoff hi lo enb en vdd vss gf_cal_switch

.control
set num_threads=1
foreach level 0.35 0.6 0.85
  alter vlev dc = $level
  op
  let ron = (v(lev) - v(b)) / 100n
  let ron = ron / 1k
  echo ron_kohm_$level = "$&ron"
end
op
let ileak = -i(vlo)
print ileak
.endc
.end
