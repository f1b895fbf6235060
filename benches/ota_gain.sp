* OTA DC gain against output level, 0.25 to 0.85 V

* A 1 GH choke closes the loop at DC only, through a source that holds inn vgnd - level above
* the output, so the output settles at the level. At 10 Hz the choke is open and the 1 F
* capacitor grounds inn, which leaves the open-loop gain from inp to out.

* supplies, references and bias through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vvgnd vgnd_source 0 dc {vgnd} ac 1
rvgnd vgnd_source inp 100
ibias vdd ibias 10u
rbias ibias 0 100meg
xbias ibias ib vdd vdd vdd vdd vdd vdd vdd 0 bias

.param millivolts=550
xdut inp inn out ib vdd 0 ota
vshift shifted out {vgnd - millivolts/1000}
lclose shifted inn 1e9
cground inn 0 1
cload out 0 3p

.control
set num_threads=1
foreach millivolts 250 280 300 350 400 450 500 550 600 650 700 750 800 820 850
  alterparam millivolts=$millivolts
  reset
  op
  set outlevel = $&v(out)
  ac dec 1 10 100
  let gain = db(v(out)[0])
  if abs($outlevel - $millivolts/1000) > 0.005
    echo "ota_gain: output $outlevel V, not at $millivolts mV"
  else
    echo "gain_{$millivolts}mv_db = $&gain"
  end
end
.endc
.end
