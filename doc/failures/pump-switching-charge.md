# Charge pump: short pulses deliver too little charge (open)

A transient run at tt, with the bias block feeding the pump, vctrl held at vdd/2 and inputs through 200 ohm with 30 ps edges, gave 43 fC for an isolated 1 ns up pulse and 41 fC for a 1 ns dn pulse with the first pump, whose switches sat at the rails, instead of about 100 fC. The output cascode's source node falls while its switch is open (by up to 0.6 V after a long idle time) and is recharged only by the slice's own 25 uA at each turn-on, and the up switches, driven through one stage more, opened about 120 ps after the dn switches. The pump now keeps its sources on and steers them between output and dump cascodes, and the up drivers are three to four times wider. In a periodic run at 156.25 MHz with 200 ps dn pulses, the charge per cycle grows by 4.9 fC for 100 ps more up width and by 30 fC for 500 ps more, that is an incremental gain of 49 to 59 uA against 99 uA in DC, and equal 200 ps pulses leave a net 16 fC. Shrinking the cascodes gave 58 fC and 84 fC for the isolated pulses but raised the DC mismatch to 2.5%, and a keep-alive current of a tenth of a slice did not raise the incremental gain, so neither was kept. The fix still to be made is to steer at the cascode drains with the dump node held at vctrl by a unity-gain amplifier, so that no internal node swings. The DC figures of the cp bench are not affected, but the spur, model and loop benches will see this reduced gain near lock.
