* CDAC MSB transition: the step that the code change 0111111 to 1000000 makes on 8 pairs of held top plates
.param vcm=0.9 vrefp=1.3 vrefn=0.5 load_ff=62

* A held top plate moves by sum(C_k dV_k) / C_top when its bottom plates move, and the kit's MIM is a linear
* capacitor, so the step is the AC response of the held state with the code 1000000 on the bottom plates and the
* references driven by +-span/2: each side's top plate then moves by half its step. The transient of the same
* sequence takes minutes, and the sampling switch's injection must settle before the code moves.
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrefp vrefp 0 dc {vrefp} ac {(vrefp - vrefn) / 2}
Vrefn vrefn 0 dc {vrefn} ac {(vrefp - vrefn) / 2} 180
Vin vin 0 {vcm}

* sampling switches open, VCM gates open
Vsample sample 0 0
Vsample_b sample_b 0 {vdd}
Vmid mid 0 0
Vmid_b mid_b 0 {vdd}

* P side: C_1 on VREFP, C_2 to C_7 on VREFN; the N side the other way round
Von_p on_p 0 0
Voff_p off_p 0 {vdd}
Von_n on_n 0 {vdd}
Voff_n off_n 0 0

* Every array is its own instance, so that each MIM unit draws its own mismatch under tt_mm. Each top plate
* carries the comparator's input and the wiring, and gets its DC level through 1 Tohm, which is nothing against
* C_top at 1 MHz. About 350 MB a pair under tt_mm, so the 40 samples are five runs of this deck.
Xp1 tp1 vin vrefp vcm vrefn sample sample_b
+ on_p off_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b vdd 0 cdac
Xn1 tn1 vin vrefp vcm vrefn sample sample_b
+ off_p on_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b vdd 0 cdac
Cp1 tp1 0 {load_ff*1f}
Cn1 tn1 0 {load_ff*1f}
Rp1 tp1 vcm 1e12
Rn1 tn1 vcm 1e12
Xp2 tp2 vin vrefp vcm vrefn sample sample_b
+ on_p off_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b vdd 0 cdac
Xn2 tn2 vin vrefp vcm vrefn sample sample_b
+ off_p on_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b vdd 0 cdac
Cp2 tp2 0 {load_ff*1f}
Cn2 tn2 0 {load_ff*1f}
Rp2 tp2 vcm 1e12
Rn2 tn2 vcm 1e12
Xp3 tp3 vin vrefp vcm vrefn sample sample_b
+ on_p off_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b vdd 0 cdac
Xn3 tn3 vin vrefp vcm vrefn sample sample_b
+ off_p on_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b vdd 0 cdac
Cp3 tp3 0 {load_ff*1f}
Cn3 tn3 0 {load_ff*1f}
Rp3 tp3 vcm 1e12
Rn3 tn3 vcm 1e12
Xp4 tp4 vin vrefp vcm vrefn sample sample_b
+ on_p off_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b vdd 0 cdac
Xn4 tn4 vin vrefp vcm vrefn sample sample_b
+ off_p on_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b vdd 0 cdac
Cp4 tp4 0 {load_ff*1f}
Cn4 tn4 0 {load_ff*1f}
Rp4 tp4 vcm 1e12
Rn4 tn4 vcm 1e12
Xp5 tp5 vin vrefp vcm vrefn sample sample_b
+ on_p off_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b vdd 0 cdac
Xn5 tn5 vin vrefp vcm vrefn sample sample_b
+ off_p on_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b vdd 0 cdac
Cp5 tp5 0 {load_ff*1f}
Cn5 tn5 0 {load_ff*1f}
Rp5 tp5 vcm 1e12
Rn5 tn5 vcm 1e12
Xp6 tp6 vin vrefp vcm vrefn sample sample_b
+ on_p off_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b vdd 0 cdac
Xn6 tn6 vin vrefp vcm vrefn sample sample_b
+ off_p on_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b vdd 0 cdac
Cp6 tp6 0 {load_ff*1f}
Cn6 tn6 0 {load_ff*1f}
Rp6 tp6 vcm 1e12
Rn6 tn6 vcm 1e12
Xp7 tp7 vin vrefp vcm vrefn sample sample_b
+ on_p off_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b vdd 0 cdac
Xn7 tn7 vin vrefp vcm vrefn sample sample_b
+ off_p on_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b vdd 0 cdac
Cp7 tp7 0 {load_ff*1f}
Cn7 tn7 0 {load_ff*1f}
Rp7 tp7 vcm 1e12
Rn7 tn7 vcm 1e12
Xp8 tp8 vin vrefp vcm vrefn sample sample_b
+ on_p off_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b off_p on_n mid mid_b off_p on_n mid mid_b
+ off_p on_n mid mid_b vdd 0 cdac
Xn8 tn8 vin vrefp vcm vrefn sample sample_b
+ off_p on_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b on_p off_n mid mid_b on_p off_n mid mid_b
+ on_p off_n mid mid_b vdd 0 cdac
Cp8 tp8 0 {load_ff*1f}
Cn8 tn8 0 {load_ff*1f}
Rp8 tp8 vcm 1e12
Rn8 tn8 vcm 1e12

.control
set num_threads=1
ac lin 1 1meg 1meg
foreach index 1 2 3 4 5 6 7 8
  let step = 2e3 * real(v(tp$index) - v(tn$index))
  echo "step_$index = $&step"
end
.endc
.end
