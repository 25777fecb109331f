===================================
Laser-driver output stage schematic
===================================

The block sinks the bias and modulation current of a directly modulated laser
whose anode sits on VDD. A degenerated NMOS pair turns the differential input
into a current at the leg input X, and one leg mirror of ratio N = 12 copies
everything that enters X into the summing node SUM. The summer cascode MSC passes
that current on to the laser pin OUT. The square and cube paths feed their
corrections into the same node X through two sign-magnitude DACs, so the
correction goes through the same leg, with the same pole, as the signal it
corrects. One reference sets every current in the block.

The schematic is written by ``python3 -m selmora.build --out build/cells`` from
``selmora/laser_driver/*.py``, and every device size comes from
``sizing/laser_driver.toml``. This note explains the cells, gives the hand
calculation behind the hand sizing (sizing/laser_driver.hand.toml) and sets each
hand figure beside the simulated one. ``make size`` starts from the hand sizing
and changed five entries of it (the fold, the helper source, the bias source and
its cascode, and the delay capacitors); doc/sizing.rst gives those and their
figures. The figures in this note belong to the hand sizing, except those of
the Z runs, which are on the optimiser's sizing.
Every simulated figure names its run in brackets (S, D1 and so on), and the runs
are listed under `Runs`_ at the end.

Ports
=====

==========  ============  ==============================================================
Port        Kind          Description
==========  ============  ==============================================================
VDD         supply        3.3 V +-10 %, shared with the laser anode and switching logic
VSS         ground        MGI, MLEG, MSC, the follower sink, the VCASC and VCI diode
                          strings, substrate
VSSA        ground        pair, square and cube paths, DACs, reference; isolated p-well
INP, INN    input         differential, common mode 1.65 V, full scale 400 mV peak to
                          peak differential. The rows are claimed from a source of at
                          most 25 Ohm in series with each input (50 Ohm differential)
                          [Z25]. 50 Ohm on each input fails the bandwidth row at
                          ss_hot, sf_hot and ss_cold and the modulation row at ss_hot
                          and sf_hot [Z50].
OUT         output        laser cathode, sinks bias plus modulation current
W2[6:0]     static logic  square weight: bit 6 is the sign (high for a negative code),
                          bits 5 to 0 the magnitude. A code is trimmed at the process,
                          supply and temperature where the part runs. The codes of
                          trim/codes.toml are claimed only at their own corners, and a
                          code kept from 27 C to -40 C can miss the IM3 row.
W3[6:0]     static logic  cube weight, same coding, trimmed and claimed as W2
==========  ============  ==============================================================

Codes of all zeros give weights of zero. The laser bias is generated inside the
block, so there is no reference pin.

Every bench drives INP and INN from ideal voltage sources, and every bandwidth,
modulation and IM3 figure in this note but the two lower rows of the table below
holds for an ideal source. The delay network's input capacitance (see `Linear
transconductor`_) makes a source resistance cost bandwidth and modulation. With a
resistor in series with each input source the ac and twotone benches give these
worst figures on the optimiser's sizing:

====================  =======  ===============  ===============  ===============
Source, each input    Corners  bw_mhz           imod_pp_ma       im3_supp_db
====================  =======  ===============  ===============  ===============
ideal [Z0]            7        396.5, ss_cold   21.55, ss_hot    17.55, ss_cold
25 Ohm [Z25]          7        292.7, ss_cold   20.19, ss_hot    14.58, ss_cold
50 Ohm [Z50]          3        232.0, sf_hot    18.82, ss_hot    10.90, ss_cold
====================  =======  ===============  ===============  ===============

Cells
=====

Bias
----

The reference is a threshold-referenced loop. The source-gate voltage of MR1
appears across RREF (xhigh_po), so I_ref = Vsg(MR1) / R_REF, and MRN1 and MRN2
force the same current in both branches. We use a PMOS Vsg because it moves with
the poly resistance over the corners (slow PMOS comes with high resistance), and
at about 9 uA/um the device sits near the density where its temperature drift and
the resistor's cancel. MR2 has an n-well of its own on RA. With its body on VDD
it would need 1.5 V of Vsg at ss_cold and leave MRN2 in triode.

Each bias line is a diode fed with one reference current through a cascode, so
the lines do not move with VDD. VBP is the PMOS diode MBP with MBPD, fed by MBN0
and MBN0C. VBN, VCASC and VCI are the NMOS diodes MBN, MBCS over RCS and MBCI over
RCI, fed by MBP0 to MBP2 and their cascodes. The cascode lines
VBPC and VBNC come straight from the core, MBN2 copying MRN1 and MBA copying MR1,
because two lines that need each other's cascodes never start. Each cascode gate
is a diode raised by a resistor (RBPC, RBNC), so every cascoded device keeps about
the resistor's drop across it at every corner.

VCASC drives the summer cascode and VCI drives every other cascode on the signal
side (MGIC, the square and cube cascodes and the DAC dump cascodes). They sit at
the same level but are built twice, because the summer cascode's gate carries its
source swing through Cgs, and on a shared line that swing reached the leg input
and closed a second loop. Every line has a 3.2 pF MIM bypass: PMOS lines to VDD,
NMOS lines to VSSA, and VCASC and VCI to VSS.

MSU1, a 20 um long PMOS, holds SU high until VBN rises, and while SU is high MSU3
pulls RD1 down and kicks the loop out of its zero-current state.

Linear transconductor
---------------------

The pair ML1 and ML2 has a tail on each side (MT1, MT2) and RDEG between the
sources. Side 1 is folded into X by the plain PMOS mirror MFI and MFO0, and side 2
draws from X directly, so X receives the difference current and no DC. The leg's
DC comes from the cascoded PMOS source MB and MBC. The fold is deliberately a
plain mirror, because a cascode on its diode, or on its output alone, moved the
IM3 that the cube path must match by 20 to 90 degrees at the hot corners.

The pair sees the input through a delay network, so that its IM3 reaches X as
late as the cube path's correction, which lags by its own nodes. Each gate (GP,
GN) gets its R from its own input and its C (CGP, CGN) from the other input, which
gives (1 - sRC) / (1 + sR(C + Cg)) for the difference, with Cg the pair's gate
capacitance of about 0.77 pF. It is nearer an all-pass than an RC to ground and
costs less bandwidth for the same delay, but its gain falls towards C / (C + Cg),
about 0.43, at high frequency, and each input sees about 3.1 pF at low frequency
(design review C3). The R is a pair of always-on switches (MDNP and MDPP on the P side), not
poly, so that it grows at the hot and slow corners as the cube path's lag does.
The NMOS switches' gates come from VDD through RF and CF, because ripple on them
would move the delay and put sidebands on the tones. Each PMOS switch has its own
n-well on its input, which keeps it on at ss_cold.

Current summer
--------------

X is the source of the input cascode MGIC, a low-impedance node. MGIC carries only
the helper current of MHX, and the loop through the follower MF sets the gate line
G so that MGI takes everything else that enters X. MLEG is 12 copies of MGI on the
same gate, and MSC passes their current to OUT. The follower, not X, charges the
0.9 pF of leg gate, which keeps the leg fast and makes its pole depend far less on
the signal current than a diode mirror's would. RZ and CC at XH compensate the
loop. MGIC runs at the summer cascode's current density, so X sits at the level
of SUM and MGI and MLEG see nearly the same VDS (1.13 V and 1.10 V at tt [D1]),
which keeps the small-signal ratio at 12.

Square path
-----------

MQ1 and MQ2, with gates on INP and INN, share their drain QA. MQ3, twice as wide
with its gate at VCM, shares their source QS and drains into QB. QA - QB is then
k v^2 and QA + QB is the tail current. RCM1 and RCM2 form VCM, which the cube path
uses too. One half drains into the diode of the sign fold's PMOS mirror and the
other into Y, about a volt lower, and the cascodes MQAC and MQBC are there to give
both halves the same drain voltage. The sign fold (``sign_fold`` in common.py)
sends one half to the mirror's diode, whose copy feeds Y, and draws the other half
from Y directly. Only one mirror is in the path, so both signs see the same delay.
The cascoded PMOS source MO adds a fixed offset to Y that keeps the DAC's input
diode on at the largest signal, and MOR gives YR a slightly larger copy for the
balancing array, because the mirror hands Y a little more than the path's
difference at zero input.

Cube path
---------

The signal pair MC1 and MC2 shares its tail MT1 with MC5 at VCM, as in the
squarer, so the pair carries I0 + k v^2 and its difference current is the input
times that square. The cross-coupled pair MC3 and MC4 on the fixed tail MT2 (I0)
takes out the linear term, and CC minus the current drawn from Y is the cube. The
sign swaps the inputs of both pairs (MSA to MSD), since the cube of -v is minus
the cube, so no switch sits in the current path. The fold is that of the linear
path: CC through the PMOS mirror MPCI and MPCO0 into Y, with the cascode MCC
holding CC_X near Y's level. MO and MOR play the same part as in the square path.

Weight DACs
-----------

The DAC input MI is a diode on Y with 32 unit fingers. Sixty-four units (a spare,
then 1, 2, 4 up to 32) copy it, so each unit carries I_Y / 32 and the array
together carries twice the input. A unit that is on drains into X, and a unit that
is off drains into DUMP, which the dump cascode MDC is meant to hold at the level
of X. Every unit stays biased at every code, so the gate line carries the same
load and the DAC's pole, and the phase of the correction, do not move with the
code. The spare is always dumped. The balancing array (RI and the RU units) is fed
from YR with the offset alone and is steered the other way, so X always receives
63 units of offset whatever the code, and ideally the laser's DC does not move
with the weight.

Hand sizing
===========

Every current is counted in units of the reference. RREF is a 1 x 13.5 um
xhigh_po resistor, 28.6 kOhm at tt with the kit's width correction and head
resistance, so I_ref = Vsg(MR1) / R_REF = 1.30 V / 28.6 kOhm = 45.4 uA. The
simulator gives 45.5 uA [D1]. One reference current flows in ``reference_pmos``
(two fingers) and in ``nmos_unit`` (two fingers), so at tt every 5/0.5 PMOS
finger on VBP and every 2/1 NMOS finger on VBN carries I_ref / 2 = 22.7 uA. The
sizing file's comments round this to 25 uA a finger.

Each size below is [width per finger, length, fingers] in um, or [width, length]
for a resistor and a MIM capacitor.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Key
     - Size
     - Reason
   * - bias.reference
     - 5/0.5 x 1
     - MR1 and MBA. One finger at 45 uA is about 9 uA/um, near the density where
       Vsg and the xhigh_po resistor drift together over temperature.
   * - bias.reference_follower
     - 5/0.5 x 8
     - MR2, wide so its Vsg stays low (1.05 V at tt) and MRN2 keeps its headroom at
       ss_cold.
   * - bias.reference_nmos
     - 5/1 x 4
     - MRN1, MRN2 and their copies MBN0, MBN0C and MBN2. Long, for matching of the
       two reference branches.
   * - bias.reference_resistor
     - 1 x 13.5 xhigh_po
     - 28.6 kOhm at tt, 45 uA with 1.30 V of Vsg.
   * - bias.reference_pmos
     - 5/0.5 x 2
     - One reference current. The PMOS unit of every VBP source.
   * - bias.startup_pull_up, startup_sense, startup_kick
     - 0.42/20 x 1, 2/1 x 2, 2/1 x 2
     - A pull-up of about 2 uA, which MSU2 easily overrides once VBN is up.
   * - bias.nmos_unit
     - 2/1 x 2
     - MBN, the VBN diode. The NMOS unit of every VBN sink.
   * - bias.cascode_resistor
     - 1 x 36 high_po
     - About 0.6 V at the reference current, the drop left across every cascoded
       device.
   * - bias.summer_diode
     - 1.6/0.5 x 1
     - MBCS and MBCI at the summer cascode's density (28 uA/um against MSC's
       32 uA/um at the tt bias).
   * - bias.summer_resistor
     - 1 x 78 high_po
     - Lifts VCASC and VCI to 2.57 V at tt (1.14 V across the resistor at the
       line's 44 uA), which puts SUM at 1.10 V [D1].
   * - bias.bypass
     - 20 x 20 x 4 MIM
     - 3.2 pF on each bias line.
   * - linear.pair
     - 5/1 x 80
     - 400 um a side at 1.32 mA, gm = 10.4 mS at tt [D1]. Sets the transconductance
       with RDEG (see below).
   * - linear.degeneration
     - 10 x 0.5 high_po
     - 58 Ohm at tt, of which 34 Ohm is the kit's head resistance. Light
       degeneration, so the pair's compression stays the dominant IM3 for the
       cube path to cancel.
   * - linear.delay_switch, delay_switch_p
     - 2/0.5 x 1, 5/0.5 x 12
     - The all-pass R, now set almost entirely by the 60 um PMOS switch, whose
       resistance grows at the hot and slow corners as the cube path's lag does.
       With the earlier NMOS switch of 5/0.5 x 6 in parallel, R was 120 Ohm at tt,
       231 Ohm at ss_hot and 68 Ohm at ff_cold [D1, from the switches' gds]. With
       the 2 um NMOS switch R can only be larger. It has not been simulated; from
       the PMOS model card it is about 240 Ohm at tt (design review C2).
   * - linear.delay_capacitor
     - 17 x 17 MIM
     - 0.59 pF at tt. With the earlier switch RC was 71 ps at tt and 153 ps at
       ss_hot [D1].
   * - linear.filter_resistor, filter_capacitor
     - 0.35 x 50 xhigh_po, 20 x 20 x 2 MIM
     - 369 kOhm and 1.62 pF, a time constant of about 0.6 us with the kit's
       narrow-width correction, as the sizing file's comment says.
   * - linear.tail
     - 2/1 x 64
     - 64 NMOS units, 1.45 mA a side by hand, 1.32 mA simulated at tt [D1]
       because the tails run at 0.47 V against the diode's 1.26 V.
   * - linear.fold
     - 5/0.5 x 16
     - Plain mirror at 17 uA/um, well above the bias sources' density, so its
       pole stays high.
   * - linear.bias_source, bias_cascode
     - 5/0.5 x 120, 5/0.5 x 46
     - 120 PMOS units into X, 2.72 mA by hand, 2.56 mA simulated. With MHX it sets
       the leg input and so the laser bias.
   * - square.common_mode_resistor
     - 1 x 60 high_po
     - About 20 kOhm from each input to VCM.
   * - square.pair
     - 5/0.5 x 2
     - MQ1 and MQ2 each, MQ3 twice. Small and near weak inversion (Vov 0.11 V), so
       k is large for little current.
   * - square.tail
     - 2/1 x 8
     - 8 units, 182 uA, about 91 uA a half at zero input.
   * - square.cascode, mirror
     - 5/0.5 x 4, 5/0.5 x 2
     - MQAC, MQBC, and the fold mirror MSMI and MSMO0.
   * - square.switch, switch_p
     - 2/0.5 x 2, 2/0.5 x 4
     - Sign transmission gates of the fold.
   * - square.offset, balance_offset
     - 5/0.5 x 3, 8/0.5 x 3
     - 3 units (68 uA) into Y. The copy into YR is 1.6 times as wide (109 uA)
       to match the 107 uA that Y actually carries at tt [D1].
   * - cube.pair
     - 5/0.5 x 12
     - MC1 to MC4 each, MC5 twice.
   * - cube.signal_tail, cross_tail
     - 2/1 x 16, 2/1 x 8
     - 363 uA shared by the signal pair and MC5, so that by hand the signal pair
       gets 182 uA, the same I0 as the cross pair's 8 units. The simulation gives
       93 uA against 172 uA [D1] (see the open issues).
   * - cube.cascode, mirror
     - 5/0.5 x 12, 5/0.5 x 2
     - MCC, and the fold mirror MPCI and MPCO0.
   * - cube.switch, switch_p
     - 5/0.5 x 8, 5/0.5 x 16
     - Input-swapping sign gates. Wide, since they sit in the input path of both
       pairs.
   * - cube.offset, balance_offset
     - 5/0.5 x 6, 7.2/0.5 x 6
     - 136 uA into Y, and 196 uA into YR to match the 188 uA that Y carries at tt
       [D1].
   * - summer.ratio
     - 12
     - N, the leg ratio.
   * - summer.leg
     - 5/0.5 x 17
     - MGI 85 um, MLEG 1020 um. 30 uA/um at the tt bias, vdsat 0.28 V.
   * - summer.cascode
     - 5/0.5 x 190
     - MSC, 950 um, vdsat 0.30 V at the tt bias [D1].
   * - summer.input_cascode
     - 5/0.5 x 3
     - MGIC at the summer cascode's density (28 uA/um), so X sits at SUM's level.
   * - summer.helper_source
     - 5/0.5 x 16
     - MHX, 16 PMOS units (363 uA by hand, 425 uA simulated) through MGIC.
   * - summer.follower, follower_sink
     - 5/0.5 x 20, 2/1 x 40
     - MF at 0.91 mA, gm 7.3 mS at tt, set by 40 NMOS units in MFS.
   * - summer.compensation, compensation_resistor
     - 16 x 16 MIM, 1.25 x 1 high_po
     - CC 0.52 pF and RZ 570 Ohm at tt, a zero near 0.53 GHz.
   * - square_dac.input, unit, switch
     - 0.42/0.5 x 32, x 1, x 1
     - Minimum-width units so that 128 units and their switches stay small. Each
       unit carries I_Y / 32.
   * - square_dac.dump_cascode
     - 2/0.5 x 1
     - MDC of the square DAC (see the open issues for its density).
   * - cube_dac.input, unit, switch
     - as square_dac
     - Same array.
   * - cube_dac.dump_cascode
     - 5/0.5 x 2
     - MDC of the cube DAC.
   * - logic.nmos, pmos
     - 0.42/0.5, 0.84/0.5
     - Code inverters.

Hand figures against simulation
===============================

Laser bias
----------

At zero input the fold hands X as much as ML2 draws, so the leg input is the bias
source plus the helper less what the DACs take. Each DAC takes 63 units of
offset, I_Y / 32 each, and Y carries about the balancing offset, so the two DACs
draw 63/32 x (4.8 + 8.6) = 26.5 PMOS units. The leg input is then
120 + 16 - 26.5 = 109.5 units and the laser bias is
12 x 109.5 x I_ref / 2 = 657 I_ref.

==========  =====================  ===============  =================  ===================
Corner      R_REF (hand)           I_ref hand, sim  laser bias hand    laser_bias_ma [S]
==========  =====================  ===============  =================  ===================
tt          28.6 kOhm              45.4, 45.5 uA    29.8 mA            30.18 mA
ss_hot      32.9 kOhm              38.4, 38.2 uA    25.2 mA            24.72 mA
ff_cold     24.3 kOhm              55.1, 55.5 uA    36.2 mA            38.16 mA
==========  =====================  ===============  =================  ===================

The hand figures use the simulated Vsg of MR1 (1.30, 1.26 and 1.34 V) [D1]. Over
all seven corners laser_bias_ma runs from 24.44 mA (sf_hot) to 38.16 mA (ff_cold)
[S]. That is a ratio of 1.56, wider than the 24 to 36 mA window of the
laser_bias row (1.5), so ff_cold and fs_cold miss the row and no recentring of
the reference alone can fix it.

Transconductance
----------------

With a tail on each side and R between the sources, each side's current changes
by i = (gm / 2) v / (1 + (gm + gmbs) R / 2) for a differential input v, where
gmbs enters because the bodies sit on VSSA while the sources move. The fold makes
the change at X twice that, and the leg multiplies it by N, so the low-frequency
gain from input to laser current is

    G = 2 N (gm / 2) / (1 + (gm + gmbs) R / 2).

The square-law estimate of gm, 2 I / Vov = 2 x 1.32 mA / 0.217 V = 12.2 mS, is
17 % above the model's 10.4 mS (mobility degradation at this Vov), so the table
uses the model's gm and gmbs [D1] and the kit's resistance for RDEG.

=======  =======  =========  ======  ====================  ===================  =======  ===========
Corner   gm (mS)  gmbs (mS)  R_DEG   i / v per side, hand  i / v per side, sim  G hand   gain_ms [S]
=======  =======  =========  ======  ====================  ===================  =======  ===========
tt       10.39    3.01       58 Ohm  3.74 mS               3.70 mS [D1]         89.8 mS  80.8 mS
ss_hot   8.08     2.37       67 Ohm  3.00 mS               2.97 mS [D1]         71.9 mS  63.0 mS
ff_cold  14.22    4.07       50 Ohm  4.88 mS               4.84 mS [D1]         117 mS   107.6 mS
=======  =======  =========  ======  ====================  ===================  =======  ===========

The per-side figure is met within 1.5 %, and G is 9 to 14 % above gain_ms. The
difference at tt splits into two losses of about 5 % each, read from the device
currents at +-10 mV of input [D1]:

* The cube path is not free of a linear term. The signal pair carries 93 uA and
  the cross pair 172 uA, so their linear terms do not cancel, and 0.47 mS reaches
  the cube DAC's input. At the tt code of -20 that D1 used, the DAC passes 20/32
  of it, which takes 0.29 mS from X. The frozen code is -18, which takes
  0.26 mS by the same count. Together with a small loss in MHX (0.08 mS), MGI sees
  7.08 mS instead of 7.48 mS.
* The leg delivers 11.4 times the change at MGI, not 12, because MLEG's output
  conductance (5.7 mS) works against the source conductance of MSC (about
  0.12 S). Current injected straight into X shows the same, a low-frequency
  current gain of 11.2 [D3].

At full scale (400 mV peak to peak) the low-frequency gain gives 32 mA peak to
peak at tt and 25 mA at ss_hot. Near 200 MHz the ac response lies 0.80 dB (tt)
and 1.16 dB (ss_hot) below its low-frequency gain [S], which brings the hand
figures to 29.5 and 22.0 mA. The two-tone bench, which judges the modulation
row, gives imod_pp_ma = 29.23 mA at tt and 21.94 mA at ss_hot [S], the least of
the seven corners against the row's 20 mA. With the earlier delay switch a single
full-scale 200 MHz tone gave 31.7 mA and 23.6 mA peak to peak [D2].

Leg bandwidth at ss_hot
-----------------------

Seen from X, the leg is a loop. MGI and the follower MF close it around XH, whose
impedance is CC in series with RZ. Its two natural frequencies are the loop's
crossover, where gm(MGI) equals the admittance of CC, and the follower's pole at
G, where gm(MF) drives the gates of MGI and MLEG. At ss_hot [D1, D3]:

======================================================  ============  =================
Figure                                                  Hand          Simulated
======================================================  ============  =================
gm(MGI), gm(MF) from the op                                           7.21, 5.61 mS [D1]
C_G as the sum of cgg of MGI and MLEG                   0.92 pF       1.9 pF (from the
                                                                      follower's pole)
CC (high-capacitance corner)                            0.59 pF
Diode-mirror pole gm(MGI) / 2 pi C_G, for comparison    1.25 GHz
Loop crossover gm(MGI) / 2 pi CC                        1.95 GHz
Follower pole gm(MF) / 2 pi C_G                         0.97 GHz      0.46 GHz [D3]
Leg -3 dB, two poles with the simulated follower pole   1.41 GHz      1.18 GHz [D3]
Leg peaking                                             6.6 dB        3.35 dB at
                                                                      724 MHz [D3]
Leg -3 dB over the input range (+-100 mV a side)                      1.03 to 1.24 GHz
                                                                      [D3]
Block bandwidth, input to laser current                               736 MHz [S]
======================================================  ============  =================

The follower's pole is half of the hand figure. The op's cgg covers only 0.92 pF
of the 1.9 pF that the simulated pole implies at G. We read the rest as gate
overlap of the 1020 um MLEG, whose drain-side part is nearly doubled by Miller
action, because SUM moves against G with a gain of 0.9 to 1 in magnitude [D3].
We have not separated that further. With the simulated follower pole, the two-pole
estimate of the leg's bandwidth is 19 % above the simulated 1.18 GHz and its
peaking is too high, because it leaves out the zero of RZ and CC (about 0.41 GHz
at ss_hot), which damps the loop.

The leg meets our aim of a pole at 800 MHz or more at ss_hot (design review R4), and
over the full input range its -3 dB point moves from 1.03 to 1.24 GHz, -13 % and
+5 % about its value at zero input, inside the 20 % that R4 allows.
The block's 736 MHz at ss_hot [S] is lower than the leg's own figure because the
all-pass switches also drive the pair's 0.77 pF of gate, so the input network is
not a pure all-pass. With the earlier switch (231 Ohm at ss_hot) the block gave
857 MHz there [S0]. The switch is the only part of the input network that has
changed since, so we put the loss down to its larger R. The loop is underdamped
at the fast corners, and the leg alone peaks by 7.3 dB at ff_cold [D3]. In the
block that peak now sits under the input network's droop (see `Bench figures at
every corner`_).

Headroom at the laser peak
--------------------------

The laser clamps at its threshold, where its junction voltage is
2 (kT/q) ln(I_c / I_s) = 1.055 V at 85 C (0.687 V at -40 C), plus 5 Ohm in
series. The largest peak of any corner is 58.28 mA at ff_cold [S]. Taking it at
the worst supply and temperature together, 2.97 V less 50 mV of ripple and the
85 C junction, OUT can sit no lower than

    2.97 - 0.05 - 1.055 - 5 x 0.05828 = 1.574 V.

SUM sits at VCASC - Vgs(MSC). By hand, VCASC = 1.40 V + 54 uA x 21.5 kOhm =
2.56 V at ff_cold (2.570 V simulated [D1]), and the square law puts Vgs(MSC) at
1.52 V at 58 mA, so SUM is about 1.05 V and MSC keeps 0.52 V of VDS. Against a
square-law Vov of 0.44 V that leaves 0.08 V, short of the 0.2 V margin of the
budget. The model's vdsat at that current is 0.30 V, which leaves 0.22 V. MLEG has
VDS = SUM = 1.05 V against 0.30 V and is not at risk.

The transient of a full-scale 200 MHz tone [D2] gives the same check at each
corner's own supply and temperature, and an extra run [D4] combines the ff_cold
devices with VDD = 2.92 V and the 85 C junction, the hand's worst case. Margins
are VDS - vdsat, the last two columns the least over the 10 ns record. Both runs
were made with the earlier delay switch and codes, and have not been repeated.
The frozen design's laser_peak_ma [S] is 0.54 to 1.30 mA lower at every corner
(58.28 against 59.35 mA at ff_cold), which raises OUT and lowers the vdsat of
MSC, so we expect the margins to be a few millivolts larger than shown.

=======  ====  ============  =====  =====  ===============  ================  ==========  ===========
Corner   VDD   Peak [D2]     OUT    SUM    MSC VDS / vdsat  MLEG VDS / vdsat  MSC margin  MLEG margin
=======  ====  ============  =====  =====  ===============  ================  ==========  ===========
tt       3.30  45.86 mA      2.187  0.954  1.233 / 0.361    0.954 / 0.344     0.84 V      0.61 V
ss_hot   2.97  36.28 mA      1.734  0.868  0.866 / 0.410    0.868 / 0.379     0.42 V      0.49 V
ss_cold  2.97  42.53 mA      2.071  0.922  1.149 / 0.283    0.922 / 0.270     0.85 V      0.65 V
ff_cold  3.63  59.35 mA      2.646  0.970  1.676 / 0.302    0.970 / 0.298     1.35 V      0.67 V
ff_hot   3.63  49.51 mA      2.328  0.917  1.410 / 0.425    0.917 / 0.411     0.94 V      0.51 V
sf_hot   2.97  36.78 mA      1.731  0.938  0.793 / 0.399    0.938 / 0.364     0.35 V      0.57 V
fs_cold  3.63  57.62 mA      2.655  0.935  1.720 / 0.310    0.935 / 0.305     1.38 V      0.63 V
D4       2.92  53.68 mA      1.597  0.839  0.757 / 0.308    0.839 / 0.288     0.42 V      0.55 V
=======  ====  ============  =====  =====  ===============  ================  ==========  ===========

Voltages are in volts. At ss_hot the hand figure for OUT at the peak,
2.97 - 1.055 - 5 x 0.0363 = 1.734 V, matches the simulation exactly. MSC and MLEG
stay in saturation with at least 0.35 V to spare at every corner. In D4 the laser
bias falls to 34.4 mA at 2.92 V [D4], so its peak (53.7 mA) stays below the
58.28 mA of the hand's case. The hand's 0.08 V is therefore pessimistic twice
over, in vdsat and in the pairing of peak and supply.

Quiescent current
-----------------

The quiescent current is the VDD current less the laser's. Every branch from VDD
is listed below, and the simulated branches add exactly to iq_ma. The op bench
reports the larger of the zero-code and trimmed-code settings, which is the
trimmed codes at tt (-16, -18) and zero codes at ff_cold [S]. D1 ran at tt with
the earlier codes (-43, -20). A dump always carries the same number of units
whatever the code, so the budget hardly moves, and iq_ma at tt reads 8.892 mA
with either set [S0, S]. The hand column at ff_cold scales tt by the reference current
(55.1 / 45.4 = 1.21).

=======================================================================  =======  ===========  ============  ================
Branch from VDD                                                          tt hand  tt sim [D1]  ff_cold hand  ff_cold sim [D1]
=======================================================================  =======  ===========  ============  ================
Reference and line feeds (MR1, MR2, MBA, MBP0 to MBP2, MBP, MBPC, MSU1)  0.365    0.357        0.442         0.438
Linear fold MFI and MFO0 (two tails)                                     2.906    2.783        3.519         3.469
Bias source MB into X                                                    2.724    2.556        3.299         3.115
Helper source MHX through MGIC                                           0.363    0.425        0.440         0.563
Follower MF into MFS                                                     0.908    0.908        1.100         1.104
Square path (MSMI, MSMO0, MO, MOR)                                       0.359    0.384        0.435         0.477
Cube path (MC5, MPCI, MPCO0, MO, MOR)                                    0.878    0.899        1.063         1.111
Square DAC dump (MDC)                                                    0.138    0.195        0.167         0.256
Cube DAC dump (MDC)                                                      0.277    0.386        0.335         0.504
Total                                                                    8.92     8.89         10.80         11.04
iq_ma [S]                                                                         8.892                      11.038
=======================================================================  =======  ===========  ============  ================

Currents are in mA. The hand counts fingers at I_ref / 2 each. A dump carries the off units of the
main array, the on units of the balancing array and both spares, about 65/32 of
I_Y, and the hand takes I_Y as the offset alone (68 and 136 uA at tt). The totals
agree within 2.2 %. Three lines differ by more than 20 %:

* Both dumps are 40 to 53 % above the hand figure because Y carries more than the
  offset. In the square path the two halves are not equal at zero input (QA
  73 uA, QB 96 uA at tt) because MQAC is in triode (see the open issues), and in
  the cube path the fold's mirror hands Y more than the pairs draw. I_Y is 107
  and 188 uA at tt against offsets of 68 and 136 uA.
* MHX at ff_cold is 28 % above the hand figure. It has no cascode, and at 3.63 V
  it sees 1.41 V of VDS against the 0.58 V of the unit that sets VBP.

At 11.04 mA the hand sizing stays within the 12 mA limit at its worst corner, with
0.96 mA to spare. Our first budget, before any schematic, was 10.9 mA. The
optimiser's sizing reads 10.42 mA at ff_cold (sign-off run of 3da0a3e).

Bench figures at every corner
-----------------------------

=========  ======  =============  =============  ======  =======  ==========
Corner     iq_ma   laser_bias_ma  laser_peak_ma  bw_mhz  gain_ms  peaking_db
=========  ======  =============  =============  ======  =======  ==========
tt         8.892   30.176         44.610         1110.7  80.82    0
ss_hot     7.357   24.716         35.377         735.9   63.01    0
ss_cold    8.018   27.129         41.994         445.9   86.16    0
ff_cold    11.038  38.156         58.276         1590.6  107.59   0
ff_hot     10.096  34.427         48.674         887.8   78.05    0
sf_hot     8.014   24.439         35.484         766.5   64.67    0
fs_cold    10.282  37.103         56.381         1544.2  103.98   0
=========  ======  =============  =============  ======  =======  ==========

Every corner comes from S. The bandwidth row (250 MHz) and the quiescent-current
row (12 mA) are met on the schematic at every corner, and the laser_bias row is
missed at ff_cold and fs_cold.

With the frozen delay switch the response no longer rises above its
low-frequency gain at any corner, so peaking_db is 0 everywhere. The leg's peak
is still there, under the droop of the input network. At the cold corners the
response dips and then climbs back near 1.3 GHz. At ff_cold it falls to -1.94 dB
near 724 MHz and returns to -0.54 dB near 1.26 GHz, and at fs_cold the same
happens (-1.77 dB, then -0.37 dB). At ss_cold the dip reaches -3.60 dB near
661 MHz, so bw_mhz there (445.9 MHz, the least of the seven corners) is the
edge of the dip and not a roll-off, and the response comes back to -0.46 dB near
1.32 GHz. These points are read from ac.txt of each corner's ac run in S, in dB
against the gain at 100 kHz.

Open issues
===========

These were found on the hand sizing while writing this note, from the runs
below. None is fixed in the schematic. The optimiser's sizing of today
changed the bias source and the fold (doc/sizing.rst), so the figures here
belong to the hand sizing unless a line names another run.

* With the hand sizing the laser bias spreads from 24.44 to 38.16 mA over the
  corners [S], so the laser_bias row (24 to 36 mA) is missed at ff_cold and
  fs_cold. The spread (1.56 to 1) is wider than the window (1.5 to 1). The
  optimiser's sizing reads 20.41 mA (sf_hot) to 30.25 mA (ff_cold) in the
  sign-off run of 3da0a3e, a spread of 1.48 to 1, and misses the row at sf_hot,
  ss_hot and ss_cold.
* The DACs move the laser's DC by more than 1 mA over the code range. Stepping
  both codes over -63, 0 and +63 [D5] moves the bias by 0.13 mA at tt, 1.10 mA at
  ff_hot and 1.50 mA at sf_hot, where a magnitude of 63 on both DACs leaves
  23.84 mA, below the laser_bias row. The shift does not depend on the sign. We
  think it comes from the excess current at Y noted under the quiescent budget,
  which the balancing arrays do not fully match, and from the square DAC's dump
  sitting well below X (see below), but we have not separated the two.
* MQAC, the square-path cascode on the side that drains into Y, is in triode at
  every corner with the trimmed codes (VDS 0.01 to 0.03 V against a vdsat of 0.26
  to 0.50 V) [D6]. VCI at about 2.5 V holds its source near 1.1 V only while its
  drain stays above about 1.4 V, and Y sits near 0.96 V. The squarer's halves are
  therefore unequal at zero input (QA 45 uA against QB 107 uA at sf_hot), and at
  sf_hot MQ1 and MQ2 themselves leave saturation (VDS 0.07 V against 0.17 V).
  With a positive code the fold swaps the halves, so MQBC would be the one in
  triode (not run).
* The cube path's pairs do not carry equal currents. MC5, with its drain on VDD,
  sees 2.6 V of VDS against 0.4 to 0.7 V for MC1 and MC2, and takes 252 of the
  345 uA of MT1 at tt, so the signal pair carries 93 uA against the cross pair's
  172 uA [D1]. The linear terms then do not cancel, and 0.47 mS of linear
  transconductance reaches the cube DAC's input at tt, which costs about 4 % of
  the block's gain at the tt code and makes the correction's linear part depend
  on the W3 code.
* The cube cascode MCC is in triode at sf_hot (VDS 0.10 V against 0.17 V), with
  MC2 and MC3 at the edge (0.07 against 0.09 V and 0.105 against 0.106 V) [D6].
* The square DAC's dump cascode runs at about 98 uA/um, against the 28 uA/um of
  MGIC, so DUMP sits 0.42 V below X at tt (0.71 V against 1.13 V) and 0.51 V below
  at sf_hot [D1]. The cube DAC's dump is within 0.07 V of X. Off and on units of
  the square DAC therefore see different drain voltages.
* MBP1C and MBP2C, the cascodes of the VCASC and VCI line feeds, are in triode at
  tt, ss_hot, ss_cold and sf_hot (VDS 0.08 to 0.24 V against 0.30 to 0.43 V)
  [D6], because both lines sit at about 2.5 V and leave only 0.4 to 0.7 V for the
  source and its cascode. These two lines lose their protection from VDD ripple
  at the low-supply corners.
* The leg loop is underdamped at the fast corners. The leg alone peaks by 7.3 dB
  at ff_cold [D3]. The block's response shows no peak above its low-frequency
  gain [S], but at the cold corners it dips and climbs back to within 0.5 dB of
  that gain near 1.3 GHz, and at ss_cold the dip sets bw_mhz.

Start-up
========

The startup bench ramps VDD from 0 V in 1 us and prints settle_us only when the
laser current ends within 5 % of the op bench's bias at the same corner.
``make startup-slow`` runs the same bench with a 1 ms ramp. Both gave a figure
at every corner, the first in the sign-off run S and the second in one run of
``make startup-slow`` (4 jobs) on the same netlist, sha256 7a795e786eaf,
started at adba57d with the changes that went into a713f48.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias (mA)
     - settle_us, 1 us ramp
     - settle_us, 1 ms ramp
   * - tt
     - 30.18
     - 0.239
     - 76.70
   * - ss_hot
     - 24.72
     - 0.343
     - 72.43
   * - ss_cold
     - 27.13
     - 0.454
     - 77.58
   * - ff_cold
     - 38.16
     - 0.120
     - 80.24
   * - ff_hot
     - 34.43
     - 0.101
     - 80.04
   * - sf_hot
     - 24.44
     - 0.461
     - 71.24
   * - fs_cold
     - 37.10
     - 0.101
     - 79.15

Note that the bench starts from 0 V, which lets the reference start through
MR2's subthreshold current even without the start-up device (doc/faults.rst),
so these figures show that the block settles, not that MSU1 to MSU3 are needed.

Bench time and memory
=====================

Each bench was run once at tt on two cores (``taskset -c 6,7``) with
``/usr/bin/time -f "%M kB %e s" signoff sim signoff/laser_driver.toml BENCH
--corner tt --samples 0 -j 1 --schematic``, at b5e988c, whose sizing is that of
the frozen design except the NMOS delay switch (5/0.5 x 6). The memory is the
peak of the largest process, which includes ngspice. The other cores were busy
with other runs at the time, so the times are upper figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Peak memory (MB)
     - Wall time (s)
   * - op
     - 116
     - 12.2
   * - ac
     - 115
     - 3.9
   * - twotone
     - 117
     - 107.9
   * - ripple
     - 115
     - 28.4
   * - startup
     - 115
     - 12.0
   * - noise
     - 115
     - 6.3

The twotone bench made two transient passes of 300 ns at a 20 ps step in these
runs, which is most of its time. The step is now 40 ps (doc/sizing.rst, Bench
step).

Runs
====

S is the sign-off run of the frozen design, ``signoff run
signoff/laser_driver.toml`` at adba57d with uncommitted changes (the
``[[fault]]`` entries, the Makefile's review target, the review decks, tests,
docs and two comments in the sizing file), made from about 11:40 to 12:00 UTC.
Those changes went into a713f48 just after the run, and neither they nor
a713f48 change the netlist. It simulated build/cells/laser_driver.spice (sha256 7a795e786eaf)
with the codes of trim/codes.toml at adba57d. Its figures are read from
build/signoff/laser_driver/spec/<bench>/<corner>/command.log (op, ac and
twotone), and the ac curves from ac.txt in the same folders.

Every other run was made at commit b5e988c with uncommitted changes (the only
change under selmora and sizing at the time was in selmora/review.py, which does
not feed the netlist). The sizing then differed from the frozen design in the
NMOS delay switch alone (5/0.5 x 6 against 2/0.5 x 1), and trim/codes.toml held
earlier codes (at tt W2 = -43 and W3 = -20). The netlist was built with
``python3 -m selmora.build --out /tmp/docrun/cells``, whose laser_driver.spice is
what ``--out build/cells`` writes. Each ngspice deck includes the corner header
from ``selmora.corners.write_header``, the netlist, models/laser.spice and
benches/laser_driver/load.inc, with the corner's codes from trim/codes.toml on the
W2 and W3 pins, and runs on one thread with SPICE_USERINIT_DIR set to the
header's folder.

====  ================================================================================
Run   Command or deck
====  ================================================================================
S     ``signoff run signoff/laser_driver.toml`` at adba57d, as above
S0    ``signoff sim /tmp/docrun/laser_driver.toml op ac --schematic`` at every
      corner (``-j 1`` at tt, ``-j 3`` for the other six)
D1    ``op`` at each corner with inputs at 1.65 V, printing id, gm, gmbs, gds, vgs,
      vds, vdsat, vth and cgg of the devices by their model instance (for example
      ``@m.xdut.xsummer.xmgi.msky130_fd_pr__nfet_g5v0d10v5[gm]``) and the node
      voltages. At tt, ss_hot and ff_cold also at +10 and -10 mV
      of differential input for the small-signal split, and at tt and ff_cold with
      zero codes for the budget.
D2    ``tran 20p 50n 0 20p`` with the op bench's full-scale 200 MHz tone, saving
      i(vlaser), v(out), v(xdut.sum) and vdsat of MLEG and MSC, read from 40 to
      50 ns.
D3    ``ac dec 50 100k 10g`` with a 1 A ac current into X and the inputs held at
      1.65 V, reading i(vlaser). At ss_hot also with the inputs at +-100 mV a side,
      and with the ratios v(G) / v(XH) and v(SUM) / v(G).
D4    D1 and D2 with the ff_cold header at VDD = 2.92 V and a 0.368 V source in
      series with the laser's anode, standing in for the junction at 85 C.
D5    ``op`` at tt, ff_hot and sf_hot with W2 and W3 each at -63, 0 and +63.
D6    ``show m : id vds vgs vdsat vth`` after ``op`` at every corner, the
      saturation check of every device.
Z0    ``signoff sim signoff/laser_driver.toml ac twotone --samples 0`` at every
      corner, at 722d55b.
Z25   Z0 with a 25 Ohm resistor in series with each input source of
      benches/laser_driver/ac.sp and twotone.sp, in a scratch copy. At tt and
      ss_cold the twotone pass at the codes stops on its first time step
      (time step too small), so the twotone figures there come from the same
      run with the bench's chgtol=1e-18 left out; at ss_hot that run gives
      18.61 against 18.46 dB and the same 20.19 mA.
Z50   Z25 with 50 Ohm, at ss_hot, sf_hot and ss_cold.
====  ================================================================================

/tmp/docrun/laser_driver.toml is signoff/laser_driver.toml with its include and
schematic entries made absolute (the schematic pointing at /tmp/docrun/cells) and
the fault entries left out. build/cells held an older build at the time, so the
runs use a fresh one.

The delay switch carries no DC and reaches only the all-pass at the pair's
gates, so the D runs still stand for the DC figures (the reference, the
transconductance split, the quiescent budget and the DC shift over the codes).
The leg's own response (D3) drives X directly and does not see the switch
either. Where a D run used the trimmed codes (parts of D1, and D6), it used the
earlier ones, which have the same signs as the frozen codes but other
magnitudes. The figures that depend on the switch and were not repeated are the
all-pass R and RC in the sizes table and the headroom table (D2, D4).
