clockgen non-overlap, dead time and edges into the switch load

* supply and clock
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 100n 2n 2n 498n 1u)
rclk clksrc clk 200

xdut clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 clockgen

* estimated switch load
cl1 p1 0 1p
cl2 p1b 0 1p
cl3 p2 0 1p
cl4 p2b 0 1p
cl5 p1d 0 1p
cl6 p1db 0 1p
cl7 p2d 0 1p
cl8 p2db 0 1p

.control
set num_threads=1
save clk p1 p1b p2 p2b p1d p1db p2d p2db vdd
tran 0.5n 3.7u

let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
let vmid = 0.5*v(vdd)[0]
let bad = 0

* clock half periods
let tclkr = -1
let tclkf = -1
meas tran tclkr when v(clk)=vmid rise=1 from=2.05u
meas tran tclkf when v(clk)=vmid fall=1 from=2.05u
if tclkr < 0 or tclkf < 0
  let bad = bad + 1
end
let half1 = tclkf - tclkr
let half2 = 1u - half1

* A phase counts as active from the first 10 % of its swing (complements: from 90 %)
* and fully on only between the 90 % points, so both figures are the strict ones.
let start1 = 1
let start1next = 1
let end1 = 0
let start2 = 1
let end2 = 0
let worstdead = 0
let worstrise = 0
let worstfall = 0

foreach sig p1 p1d
  let starta = -1
  let startb = -1
  let enda = -1
  let endb = -1
  let nexta = -1
  meas tran starta when v($sig)=vlo rise=1 from=2.05u
  meas tran startb when v($sig)=vhi rise=1 from=2.05u
  meas tran enda when v($sig)=vhi fall=1 from=2.05u
  meas tran endb when v($sig)=vlo fall=1 from=2.05u
  meas tran nexta when v($sig)=vlo rise=1 from=3.05u
  if starta < 0 or startb < 0 or enda < 0 or endb < 0 or nexta < 0
    let bad = bad + 1
  end
  let rise = startb - starta
  let fall = endb - enda
  let dead = half1 - (enda - startb)
  if rise > worstrise
    let worstrise = rise
  end
  if fall > worstfall
    let worstfall = fall
  end
  if dead > worstdead
    let worstdead = dead
  end
  if starta < start1
    let start1 = starta
  end
  if nexta < start1next
    let start1next = nexta
  end
  if endb > end1
    let end1 = endb
  end
end

foreach sig p1b p1db
  let starta = -1
  let startb = -1
  let enda = -1
  let endb = -1
  let nexta = -1
  meas tran starta when v($sig)=vhi fall=1 from=2.05u
  meas tran startb when v($sig)=vlo fall=1 from=2.05u
  meas tran enda when v($sig)=vlo rise=1 from=2.05u
  meas tran endb when v($sig)=vhi rise=1 from=2.05u
  meas tran nexta when v($sig)=vhi fall=1 from=3.05u
  if starta < 0 or startb < 0 or enda < 0 or endb < 0 or nexta < 0
    let bad = bad + 1
  end
  let rise = endb - enda
  let fall = startb - starta
  let dead = half1 - (enda - startb)
  if rise > worstrise
    let worstrise = rise
  end
  if fall > worstfall
    let worstfall = fall
  end
  if dead > worstdead
    let worstdead = dead
  end
  if starta < start1
    let start1 = starta
  end
  if nexta < start1next
    let start1next = nexta
  end
  if endb > end1
    let end1 = endb
  end
end

foreach sig p2 p2d
  let starta = -1
  let startb = -1
  let enda = -1
  let endb = -1
  let nexta = -1
  meas tran starta when v($sig)=vlo rise=1 from=2.55u
  meas tran startb when v($sig)=vhi rise=1 from=2.55u
  meas tran enda when v($sig)=vhi fall=1 from=2.55u
  meas tran endb when v($sig)=vlo fall=1 from=2.55u
  let nexta = 1
  if starta < 0 or startb < 0 or enda < 0 or endb < 0 or nexta < 0
    let bad = bad + 1
  end
  let rise = startb - starta
  let fall = endb - enda
  let dead = half2 - (enda - startb)
  if rise > worstrise
    let worstrise = rise
  end
  if fall > worstfall
    let worstfall = fall
  end
  if dead > worstdead
    let worstdead = dead
  end
  if starta < start2
    let start2 = starta
  end
  if endb > end2
    let end2 = endb
  end
end

foreach sig p2b p2db
  let starta = -1
  let startb = -1
  let enda = -1
  let endb = -1
  let nexta = -1
  meas tran starta when v($sig)=vhi fall=1 from=2.55u
  meas tran startb when v($sig)=vlo fall=1 from=2.55u
  meas tran enda when v($sig)=vlo rise=1 from=2.55u
  meas tran endb when v($sig)=vhi rise=1 from=2.55u
  let nexta = 1
  if starta < 0 or startb < 0 or enda < 0 or endb < 0 or nexta < 0
    let bad = bad + 1
  end
  let rise = endb - enda
  let fall = startb - starta
  let dead = half2 - (enda - startb)
  if rise > worstrise
    let worstrise = rise
  end
  if fall > worstfall
    let worstfall = fall
  end
  if dead > worstdead
    let worstdead = dead
  end
  if starta < start2
    let start2 = starta
  end
  if endb > end2
    let end2 = endb
  end
end

* delayed against advanced phase, falling edges
let lag1 = -1
let lag2 = -1
meas tran lag1 trig v(p1) val=vmid fall=1 from=2.05u targ v(p1d) val=vmid fall=1 from=2.05u
meas tran lag2 trig v(p2) val=vmid fall=1 from=2.55u targ v(p2d) val=vmid fall=1 from=2.55u
if lag1 < 0 or lag2 < 0
  let bad = bad + 1
end

* results
if bad > 0
  echo "clockgen: $&bad measures failed"
else
  let gap12 = start2 - end1
  let gap21 = start1next - end2
  let nonoverlap_ns = gap12/1n
  if gap21 < gap12
    let nonoverlap_ns = gap21/1n
  end
  let deadtime_ns = worstdead/1n
  let rise_ns = worstrise/1n
  let fall_ns = worstfall/1n
  let lag_ns = lag1/1n
  if lag2 < lag1
    let lag_ns = lag2/1n
  end
  print nonoverlap_ns deadtime_ns rise_ns fall_ns lag_ns
end
.endc

.end
