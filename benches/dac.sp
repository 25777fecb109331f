* dac: output current and phase of the 6-bit binary array at every code
* A diode-connected reference of one unit (4 fingers of 2 um by 2 um) carries iref
* and sets the gate line. OUT and DUMP sit at 1.2 V, near the block's summing node.
* The small-signal current into VG gives the phase of the output current at 220 MHz.
* Each code prints "dac_code K AMPS" and, from code 1 on, "dac_phase K DEGREES";
* benches/dac_post.py turns these into DNL, INL, monotonicity and the phase spread.
* Every plot is destroyed once its code is printed: ngspice keeps them all
* otherwise, and 128 analyses of the array take 2.1 GB.

.param iref = 10u

Vdd vdd 0 {vdd}
Iref vdd vg dc {iref} ac 1u
Xref vg vg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 m=4 mult=4
Vout out 0 1.2
Vdump dump 0 1.2

Eb0 b0 0 vdd 0 0
Eb1 b1 0 vdd 0 0
Eb2 b2 0 vdd 0 0
Eb3 b3 0 vdd 0 0
Eb4 b4 0 vdd 0 0
Eb5 b5 0 vdd 0 0
Enb0 nb0 0 vdd 0 1
Enb1 nb1 0 vdd 0 1
Enb2 nb2 0 vdd 0 1
Enb3 nb3 0 vdd 0 1
Enb4 nb4 0 vdd 0 1
Enb5 nb5 0 vdd 0 1

Xdut out dump vg b0 b1 b2 b3 b4 b5 nb0 nb1 nb2 nb3 nb4 nb5 0 binary_array_6b

.control
foreach bit5 0 1
 foreach bit4 0 1
  foreach bit3 0 1
   foreach bit2 0 1
    foreach bit1 0 1
     foreach bit0 0 1
      alter @eb0[gain] = $bit0
      alter @eb1[gain] = $bit1
      alter @eb2[gain] = $bit2
      alter @eb3[gain] = $bit3
      alter @eb4[gain] = $bit4
      alter @eb5[gain] = $bit5
      alter @enb0[gain] = 1 - $bit0
      alter @enb1[gain] = 1 - $bit1
      alter @enb2[gain] = 1 - $bit2
      alter @enb3[gain] = 1 - $bit3
      alter @enb4[gain] = 1 - $bit4
      alter @enb5[gain] = 1 - $bit5
      op
      let code = 32 * $bit5 + 16 * $bit4 + 8 * $bit3 + 4 * $bit2 + 2 * $bit1 + $bit0
      let current = -i(vout)
      echo "dac_code $&code $&current"
      if code > 0
       set code = "$&code"
       ac lin 1 220meg 220meg
       let degrees = 180 / pi * ph(-i(vout))
       echo "dac_phase $code $&degrees"
      end
      destroy all
     end
    end
   end
  end
 end
end
.endc
.end
