* Transmission gate as drawn, sg13_lv, long channel

.subckt tgate_core a b on onb vdd vss wn=2u wp=4u l=0.5u
* default sizes suit a signal-side switch up to 0.3 pF (8 kOhm worst at ss_cold)
* long channel for its lower threshold at mid-rail and 1.08 V

* switch pair
* 0.34 um is the kit's end-diffusion length for one finger
xn a on b vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp a onb b vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends tgate_core
