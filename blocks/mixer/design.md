# FM I/Q Passive Mixer Design Note

## 1. Scope

This note gives the hand calculations of the mixer, the schematic-level
study of its Gm stage, the core's gain, start-up, bandwidth and IIP3 on
the schematic, the redesign that takes the quads and TIAs out of the
Gm stage's way (section 6), and the Gm stage at the reference's current
with its auxiliary devices sized on the whole core (section 7). Every simulated figure stands beside its hand value
and names the run that made it. The specification rows and corners are those
of `signoff/mixer.limits.toml`, and the crossings are ss at 1.62 V and -40 C
(`ss_cold`, passives high) and ff at 1.62 V and 85 C (`ff_hot`, passives
low). The study runs in `blocks/mixer/study/` with `make study` from the
repository's root, outside CI, and writes its tables to `build/study/`.

## 2. Hand calculations

### 2.1 Conversion gain

The Gm stage turns the differential RF voltage into a differential current
Gm v. Each quad passes it to one TIA input with the sign of its 25% LO
phases, so the I path multiplies the current by a waveform of +1 for a
quarter period, 0, -1 for a quarter period and 0 again. That waveform's
fundamental is (4/pi) sin(pi/4) = 2 sqrt(2)/pi = 0.900. Half of it lands at
the IF, and the TIA turns the current into 2 Rf of differential voltage, so
the conversion gain is

    Av = (2 sqrt(2) / pi) Gm Rf

This is the current-driven passive mixer of the FM mixer reference (A low
power, low flicker noise and high IIP3 I/Q mixer for 76-108 MHz FM radio
receivers), sections II and III.B. The copy of that reference that the
project holds has lost its equations, so the factor above is derived here
from the LO waveform. Switch resistance, the finite OTA gain and the
coupling capacitor Cc take a little from it, and the core benches of the next
issues measure how much.

The table gives the gain at each corner for Rf = 9.45 kohm with the Gm that
the fit of section 7.5 measured on the stage as drawn now (`make -C
blocks/mixer/study gm-fit`). Rf follows the kit's res_high_po corner (325
ohm per square nominal, 370 high, 277 low) and its temperature coefficient
of 0.514e-3 per C.

| Corner | Gm (mS) | Rf (kohm) | Av (dB) |
|---|---|---|---|
| `tt` | 1.337 | 9.45 | 21.1 |
| `ss_hot` | 1.164 | 11.12 | 21.3 |
| `ff_cold` | 1.563 | 7.83 | 20.8 |
| `ss_cold` | 1.464 | 10.45 | 22.8 |
| `ff_hot` | 1.208 | 8.33 | 19.1 |

Every specification corner holds 2.8 dB or more above the 18 dB row before
switch and TIA losses, and the fast-hot crossing 1.1 dB. The crossing of
slow devices with low passives takes the `ss_hot` Gm with the `ff_hot` Rf
and reads 18.8 dB by hand. The first stage's fit gave 2.137 mS at `tt`
with Rf of 7.0 kohm, 22.6 dB.

### 2.2 TIA pole

The IF bandwidth is set by the TIA pole 1/(2 pi Rf Cf). The row asks for
300 kHz against the maximum in-band gain (DR-6). At `ss_hot` Rf rises by 17.5
% and the MIM capacitance by 11.5 %, which moves the pole down by a factor of
1.31, so the nominal pole must sit at 393 kHz or more. With 15 % kept for the
switches and the OTA, the nominal pole is 450 kHz and Cf = 1/(2 pi x 9.45
kohm x 450 kHz) = 37.4 pF. The drawn Cf is 136 by 136 um of cap_mim_m3_1,
37.1 pF by the kit's model at `tt`, and the TIAs hold four of them. The
first core's Rf of 7.0 kohm took 50.5 pF. At `ff_cold` the pole moves up to
615 kHz.

### 2.3 gm'' cancellation condition

The pseudo-differential stage takes v/2 on each side, and the current through
the 0 V source between its outputs is half the difference of the two sides'
currents. A device of single-ended third-order term a3,se therefore adds
a3,se / 8 to the stage's a3 in A/V^3 of differential input. Cancellation asks

    a3,main + sum over auxiliary devices of (W a3,finger / 8) = 0

where a3,finger is the third-order term per um of width at the device's own
Vgs and Vds. The fit of section 3.5 gives a3,main = -0.517 mA/V^3 at `tt`
without auxiliary devices. The device map of section 3.3 gives about +700
uA/V^3 per um for an NMOS finger at Vgs 0.67 V, so 8 um of NMOS auxiliary
width alone should supply about +0.7 mA/V^3. That is more than the fit finds,
since the map holds Vds fixed while the limiters let it fall as the current
rises. The fit reads the contribution of all auxiliary devices as +0.526
mA/V^3.

The stage as drawn now has a3,main = -0.494 mA/V^3 at `tt` without
auxiliary devices, and its 16 um of NMOS and 5 um of PMOS auxiliary width
bring the fit to +0.010 mA/V^3, so they supply +0.504 mA/V^3 (section 7.5).
The map gives about +500 uA/V^3 per um for an NMOS finger at the drawn Vgs
of 0.64 V and Vds of 0.16 V, so 16 um should supply about +1.0 mA/V^3 by
hand, twice the fit, for the same reason as above.

### 2.4 Current budget

The table gives the budget against the 1.5 mA row. The LO load follows C V f
with the quad gate load of DR-15. A 20 um switch at L 0.15 um has 25.0 fF of
channel (Cox 8.32 fF/um2) and 9.8 fF of overlap, so each phase drives two
gates and about 24 fF of route, 94 fF in all, at 100 MHz from 1.8 V.

| Part | Current (mA) | Source |
|---|---|---|
| Gm stage with its bias and CMFB | 0.415 | fit's operating point at `tt`, section 7.5 |
| two TIAs | 0.63 | 0.315 mA each at `tt`, section 7.2 |
| LO quad gates | 0.07 | 4 x 94 fF x 1.8 V x 100 MHz |
| LO buffers and divide-by-4 | 0.05 | buffers a third of the gate load, counter at 400 MHz |
| bias distribution from `iref` | 0.04 | mirrors to the Gm stage and TIAs |
| total | 1.21 | against 1.5 mA |

At `ff_cold` the Gm stage draws 0.428 mA and each TIA 0.326 mA. With the
LO's C V f at 1.98 V the total is about 1.25 mA, 0.25 mA under the row and
0.10 mA more than the 0.15 mA that the plan keeps. The second core drew
1.41 mA at `tt` and about 1.45 mA at `ff_cold`, with its Gm stage at 0.58
and 0.60 mA and each TIA at 0.335 and 0.347 mA. Section 7.2 gives the
change. The DCOC DACs are a block of their own and are not in this sum.

### 2.5 Headroom of every stack (DR-9)

The NMOS and PMOS inputs are biased apart through their input capacitors, so
no stack holds both gate-source drops. The table gives each stack at `ss_hot`
and at the slow-cold crossing from the supply down. A saturated device needs
its saturation voltage, a diode or a resistor its own drop and an auxiliary
device its own small drop. The spare is the supply less these needs, and
the margin is the least drain-source voltage above saturation in the stack. The figures come
from the operating point of the Gm stage (`make -C blocks/mixer/study
headroom`).

| Corner | Stack | Devices | Drops (V) | Needed (V) | Spare (V) | Least margin (V) |
|---|---|---|---|---|---|---|
| `ss_hot` | main | Mp1, Mp9, Mn9, Mn1 | 0.309 + 0.494 + 0.368 + 0.443 | 0.648 | 0.972 | 0.137 (Mp1) |
| `ss_hot` | NMOS auxiliary | Mn5, Mn3 | 0.715 + 0.099 | 0.153 | 1.467 | 0.661 (Mn5) |
| `ss_hot` | PMOS auxiliary | Mp3, Mp5 | 0.080 + 0.726 | 0.143 | 1.477 | 0.662 (Mp5) |
| `ss_hot` | CMFB source | Mp7, Mp9, Mn9, Mn1 | 0.311 + 0.494 + 0.368 + 0.443 | 0.577 | 1.043 | 0.196 (Mn9) |
| `ss_hot` | CMFB amplifier | Mc3, Mc1, Mb3 | 0.723 + 0.460 + 0.435 | 1.068 | 0.552 | 0.211 (Mb3) |
| `ss_hot` | NMOS bias | Mq1, Rcn, Mnc, Mnr | 0.312 + 0.429 + 0.431 + 0.444 | 0.860 | 0.760 | 0.192 (Mq1) |
| `ss_hot` | PMOS bias | Mpr, Mpc, Mb5 | 0.305 + 0.523 + 0.789 | 0.920 | 0.700 | 0.132 (Mpr) |
| `ss_cold` | main | Mp1, Mp9, Mn9, Mn1 | 0.344 + 0.458 + 0.417 + 0.395 | 0.435 | 1.185 | 0.215 (Mp1) |
| `ss_cold` | NMOS auxiliary | Mn5, Mn3 | 0.622 + 0.193 | 0.228 | 1.392 | 0.587 (Mn5) |
| `ss_cold` | PMOS auxiliary | Mp3, Mp5 | 0.370 + 0.435 | 0.414 | 1.206 | 0.391 (Mp5) |
| `ss_cold` | CMFB source | Mp7, Mp9, Mn9, Mn1 | 0.346 + 0.458 + 0.417 + 0.395 | 0.365 | 1.255 | 0.287 (Mp7) |
| `ss_cold` | CMFB amplifier | Mc3, Mc1, Mb3 | 0.969 + 0.271 + 0.379 | 1.211 | 0.409 | 0.189 (Mc1) |
| `ss_cold` | NMOS bias | Mq1, Rcn, Mnc, Mnr | 0.327 + 0.364 + 0.529 + 0.396 | 0.657 | 0.963 | 0.237 (Mq1) |
| `ss_cold` | PMOS bias | Mpr, Mpc, Mb5 | 0.350 + 0.718 + 0.549 | 1.008 | 0.612 | 0.220 (Mpr) |

Every stack keeps at least 0.41 V to spare at the slow-cold crossing, and
every saturated device at least 0.132 V above its saturation voltage, Mpr
and Mp1 at `ss_hot` being the nearest. The cascodes of section 6.2 raised
the main stack's need at `ss_hot` from 0.329 to 0.711 V on the second core,
and the stage as drawn now needs 0.648 V there and keeps 0.972 V to spare. The tightest stack is the CMFB amplifier, whose input sees
(Vout + VDD)/2 rather than Vout for that reason (section 3.2). A shared input DC would have put the two
gate-source drops of the main devices in one stack, 0.887 + 0.808 = 1.695 V
at `ss_hot` and 0.923 + 1.030 = 1.953 V at `ss_cold`, both above the 1.62 V
supply.

### 2.6 Quad switch on-resistance (DR-13)

The table gives the on-resistance of a 20 um nfet_01v8 switch (four fingers
of 5 um at L 0.15 um) with its gate at VDD and its channel at the TIA input
common mode of 0.5 V, against a channel at VDD/2. It was taken by a 10 mV
operating point at each corner (`make -C blocks/mixer/study ron`).

| Corner | VDD (V) | Ron at 0.5 V (ohm) | Ron at VDD/2 (ohm) |
|---|---|---|---|
| `tt` | 1.80 | 64 | 452 |
| `ss_hot` | 1.62 | 122 | 1710 |
| `ff_cold` | 1.98 | 37 | 161 |
| `ss_cold` | 1.62 | 101 | 9521 |
| `ff_hot` | 1.62 | 109 | 776 |

At VDD/2 the switch loses most of its drive at the slow corners, which is
why the TIA input sits near 0.5 V.

## 3. Gm stage

### 3.1 Circuit

The Gm stage is `blocks/mixer/schematic/gm_stage.spice`, a pseudo-differential
complementary stage in current reuse after section III.A of the FM mixer
reference. Its ports are `rf_p`, `rf_n`, `out_p`, `out_n`, `iref` (10 uA into
the pin), `vdd` and `vss`. The table lists its signal devices per side. Each
kit device is given per finger, W being one finger's width and m the finger
count, because extraction gives one device per finger and the kit's models
shift the threshold with the instance width.

| Devices | Role | Finger W x m, L (um) | Bias at `tt` |
|---|---|---|---|
| Mn1-2 | main NMOS, saturation | 1 x 8, 0.15 | 144 uA from replica Mnr |
| Mp1-2 | main PMOS, saturation | 5 x 6, 0.15 | 122 uA from replica Mpr |
| Mn9-10 | NMOS cascodes | 3 x 8, 0.5 | gate 0.42 V above vbn, across XRCN |
| Mp9-10 | PMOS cascodes, pfet_01v8_lvt | 5 x 15, 0.35 | gate shared with replica Mpr |
| Mn3-4 | auxiliary NMOS, near threshold | 1 x 16, 0.15 | gate from replica Mng at 0.625 uA/um |
| Mp3-4 | auxiliary PMOS, near threshold | 5 x 1, 0.15 | gate from replica Mpg at 0.25 uA/um |
| Mn5-6 | NMOS limiters of the auxiliary Vds | 1 x 16, 0.15 | gate from replica stack Mna, Mnl |
| Mp5-6 | PMOS limiters of the auxiliary Vds | 5 x 1, 0.15 | gate from replica stack Mpa, Mpl |
| Mp7-8 | CMFB current sources, under Mp9-10 | 5 x 4, 0.15 | 21 uA, gate from the CMFB amplifier |

Every gate is AC coupled from its input through 2 pF of cap_mim_m3_1 (31.5 x
31.5 um) and biased through 100 kohm of res_high_po (0.35 x 99 um), so each
gate network has the same 200 ns time constant and the same phase at 100 MHz.
No ideal element and no `m=` on a subcircuit of the project's own is in the
stage. The sixteen resistors and sixteen capacitors are the area that the
layout must plan for.

### 3.2 Bias and CMFB

All bias comes from `iref` through NMOS mirror fingers of W 1 um, L 1 um and
PMOS mirror fingers of W 5 um, L 0.35 um, 5 uA each. Each one-finger
replica takes 20 uA. The main NMOS current is about eight times that of its
replica, and the main PMOS current about six times its own. Each replica sits under a replica of its cascode, so it sees
the main device's Vds. The replica current of the NMOS side flows through
XRCN, 21 kohm of res_high_po, which sets the NMOS cascode gate 0.42 V above
the main gates' bias vbn. The PMOS cascodes are pfet_01v8_lvt devices whose
gates share vbp with the replica. Their threshold lies about 0.35 V under
that of the main pfet_01v8 devices, and that difference is the main PMOS
Vsd. A pfet_01v8 cascode of L 0.25 to 0.5 um needed about 1.2 V of Vsg at
the slow-cold crossing, which left its gate bias at 0.1 V and its NMOS
current sink in triode. The replicas of the auxiliary branches are one gate replica and
one limiter replica per side. The limiter replica runs at half the gate
replica's density, so the auxiliary device carries half its saturated current
and its Vds stays low while the limiter keeps it there.

The CMFB amplifier is a five-transistor stage whose output drives the gates
of Mp7-8 only. A first version drove the PMOS input gates instead, and the
DC fit then took the amplifier's correction of even-order current as a
third-order term of the signal devices, so it was dropped. The sense network
is eight res_high_po units. Two of 100 kohm sense the outputs and two of 100
kohm pull the sense node to VDD, so the amplifier sees (Vout + VDD)/2, and
four of 50 kohm divide VDD to 0.75 VDD as the reference. The first stage
sensed through 50 kohm, which loaded each output as much as its devices did. This keeps the NMOS input pair's tail in
saturation at 1.62 V. Mp7-8 carry what the main PMOS devices lack of the NMOS
side's current, 21 uA at `tt`, and the outputs sit within 12 mV of VDD/2 at
every corner of the fit of section 7.5. A 10 uA step of common
mode current at each output moved the output by 2.5 mV at `tt` and settled
within 100 ns, a one-off transient run that is not part of the study's
Makefile.

### 3.3 Where the auxiliary devices work

Sections 3.3 to 3.7 give the study of the first stage, which had no
cascodes, 50 kohm sense units and main devices at 0.64 mA. Their tables
were not run again on the stage as drawn now, and they stand as the first
stage's record. They ran ngspice without the kit's ngbehavior=hsa, with
which the ff models read differently, so their `ff_cold` and `ff_hot` rows
are not those of the kit as `signoff` runs it. Section 7 gives the stage as
drawn now and its sizing on the whole core, with that line set.

The reference biases its auxiliary devices in deep triode for a positive
gm''. The kit's models give no such term there. The table gives the
third-order term per um of one finger at `tt` against Vgs and Vds, from
`make -C blocks/mixer/study gm-map`.

| Device | Vds (V) | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.2 |
|---|---|---|---|---|---|---|---|---|
| nfet | 0.05 | 21 | 147 | 448 | -222 | -369 | -114 | 2 |
| nfet | 0.2 | 34 | 232 | 869 | 697 | -847 | -890 | -77 |
| nfet | 0.9 | 83 | 496 | 1121 | 456 | -727 | -628 | -182 |
| pfet | 0.05 | 4 | 19 | 66 | 17 | -62 | -37 | -8 |
| pfet | 0.2 | 7 | 33 | 147 | 226 | -79 | -240 | -40 |
| pfet | 0.9 | 25 | 122 | 276 | 117 | -38 | -70 | -79 |

The columns are Vgs (V, Vsg for the pfet) and the values uA/V^3 per um. In
strong inversion the term is negative at every Vds, and in deep triode at
Vgs 1.2 V it is a few uA/V^3 per um, which would need millimetres of width.
The positive lobe lies between about 0.5 and 0.8 V, near threshold, at any
Vds. The auxiliary devices therefore sit near threshold, with the limiters
holding their Vds low. A limiter replica at a quarter of the gate replica's
density held the NMOS Vds at 30 to 60 mV over the corners but turned the
auxiliary term negative at `tt` in a one-off fit run outside the Makefile,
so half the density is used.
The auxiliary Vds is then 0.08 to 0.19 V for the NMOS and 0.08 to 0.37 V for
the PMOS over the corners, which is triode only at the fast and typical
corners. This departs from the plan's deep triode, and the pending row
`plan:mixer:study:aux_region` says so.

### 3.4 Choice of the auxiliary sizes

The DC fit of `make -C blocks/mixer/study gm-sweep` swept the gate replica
densities and the auxiliary widths over 150 points at all five corners. It
settled the densities, 1.25 uA/um for the NMOS gate replica and 0.25 uA/um for
the PMOS one. It also showed that the fit and the two-tone disagree near the
null (section 3.6). The widths were therefore chosen by the two-tone run of
`make -C blocks/mixer/study gm-select`, which drives ideal switches and TIAs
at -25 dBm per tone. The table gives its I-path IIP3 in dBm, with the
auxiliary fingers per side (limiters alike).

| NMOS aux | PMOS aux | `tt` | `ss_hot` | `ff_cold` | `ss_cold` | `ff_hot` | worst |
|---|---|---|---|---|---|---|---|
| 2 | 1 | 21.0 | 21.5 | 16.1 | 19.7 | 23.0 | 16.1 |
| 3 | 1 | 22.4 | 22.5 | 16.6 | 21.3 | 23.5 | 16.6 |
| 4 | 1 | 24.3 | 23.5 | 17.1 | 23.7 | 23.6 | 17.1 |
| 4 | 2 | 25.6 | 21.0 | 17.3 | 24.7 | 23.6 | 17.3 |
| 6 | 1 | 26.7 | 25.1 | 18.2 | 25.0 | 22.7 | 18.2 |
| 6 | 2 | 25.5 | 22.9 | 18.5 | 23.6 | 22.5 | 18.5 |
| 8 | 2 | 22.0 | 24.6 | 19.9 | 19.8 | 21.1 | 19.8 |

The drawn point is 8 NMOS and 2 PMOS fingers, whose worst corner is best. The
fast-cold corner limits every smaller point. At `tt` this point sits past
the two-tone null, which lies near 6 and 1 fingers, so halving the auxiliary
width moves `tt` toward the null (section 3.5). A smaller point would make
the half-width fault drop IIP3 at `tt` but would lose 1.3 dB or more at the
worst corner, and the design is not weakened for the fault.

### 3.5 Results

The table gives the drawn stage with full, half and no auxiliary width at each
corner. Half width halves the finger width of Mn3-4 and Mp3-4 and leaves the
limiters and replicas as drawn, as the planted fault of REDPAL Architecture,
section 8 does. Current, Gm and the fitted IIP3 come from `make -C
blocks/mixer/study gm-fit`. The two-tone IIP3 comes from `make -C
blocks/mixer/study gm-two-tone`, which drives ideal conductance switches with
25% pulses (2.45 ns on, 50 ps edges) and ideal TIAs (Rf 5 kohm, Cf 80 pF)
through 20 pF of ideal Cc. It runs 10 us of settling and a 100 us window at a
0.3 ns maximum step, at -25 and at -37 dBm per tone, and `iip3_post.py` reads
the I path. The printed figure is the lower of the two levels, and the Q path
read the same to within 0.03 dB in every case.

| Auxiliary | Corner | Current (uA) | Gm (mS) | Fit IIP3 (dBm) | Two-tone -25 dBm | Two-tone -37 dBm | Printed (dBm) |
|---|---|---|---|---|---|---|---|
| full | `tt` | 640 | 2.137 | 35.2 | 22.0 | 20.9 | 20.9 |
| full | `ss_hot` | 598 | 1.782 | 19.6 | 24.6 | 26.1 | 24.6 |
| full | `ff_cold` | 704 | 2.717 | 19.7 | 19.9 | 21.5 | 19.9 |
| full | `ss_cold` | 534 | 2.076 | 29.5 | 19.8 | 18.8 | 18.8 |
| full | `ff_hot` | 636 | 2.033 | 22.1 | 21.1 | 19.9 | 19.9 |
| half | `tt` | 635 | 2.111 | 20.7 | 24.9 | 27.0 | 24.9 |
| half | `ss_hot` | 592 | 1.757 | 21.6 | 28.6 | 26.4 | 26.4 |
| half | `ff_cold` | 699 | 2.686 | 16.4 | 16.9 | 17.8 | 16.9 |
| half | `ss_cold` | 529 | 2.044 | 18.4 | 22.4 | 25.4 | 22.4 |
| half | `ff_hot` | 633 | 2.018 | 29.7 | 23.4 | 22.1 | 22.1 |
| none | `tt` | 630 | 2.082 | 17.3 | 18.8 | 20.1 | 18.8 |
| none | `ss_hot` | 588 | 1.735 | 18.9 | 21.7 | 23.7 | 21.7 |
| none | `ff_cold` | 694 | 2.653 | 14.8 | 15.2 | 15.5 | 15.2 |
| none | `ss_cold` | 526 | 2.022 | 15.8 | 17.4 | 18.7 | 17.4 |
| none | `ff_hot` | 627 | 1.986 | 22.0 | 21.3 | 22.9 | 21.3 |

The current includes the stage's own bias and the 10 uA reference. In every
fit the 0 V source between the outputs carried no current at the bias point,
so the fit sits at the block's own bias (DR-28). What the PMOS devices lack of
the NMOS current, 7 to 12 uA a side, enters through the CMFB sense resistors.

The chosen point's worst printed figure is +18.8 dBm at `ss_cold`, against
+15.2 dBm without auxiliary devices and +16.9 dBm at half width, so the
cancellation adds 3.6 dB at the worst corner. It gains at every corner but
`ff_hot`, where the stage alone reads +21.3 dBm and the full width +19.9 dBm. At
`tt` the full width reads 2.1 dB above no auxiliary devices and 4.0 dB below
half width. The half-width fault therefore raises the Gm stage's `tt` figure,
and a `tt` guarantee cannot catch it unless the switches and TIA change that.

Each two-tone run cost 1.1 to 1.5 CPU s per simulated us with one thread,
about 2.7 CPU minutes per level.

### 3.6 Fit against two-tone

At `tt` the two readings differ by 1.5 dB without auxiliary devices, 4.2 dB at
half width and 14.3 dB at full width. They agree within 1 dB nowhere, so the
case stands as the pending row `plan:mixer:study:fit_vs_two_tone`.

Runs outside the Makefile, on an earlier version of the stage's CMFB, point
at the cause. Without auxiliary devices, a two-tone into a 0 V short
read within 0.4 dB of the fit at an LO of 10 MHz but 2.9 dB above it at 100
MHz, so the main devices' third-order term is smaller at the RF than at DC.
The auxiliary devices' term kept closer to its DC value, so the two-tone null
sits at a smaller auxiliary width than the fit's null, near 6 NMOS and 1 PMOS
fingers in the table of section 3.4. Near a null the dB figure magnifies any
difference, and the fit's 35.2 dBm at full width is a near-exact null of the
memoryless term alone.

Tolerances were tried once, outside the Makefile, on the full width at `tt`.
With ngspice's default reltol and the 0.3 ns cap, IM3 fell by 21.8 dB from -25
to -37 dBm, close to the 24 dB of a third-order product. With reltol of 1e-5
it fell by 7.6 dB, and with 1e-6 it rose by 12.4 dB, neither of which a
third-order product does. With reltol of 1e-5 and a 0.1 ns cap the transient
stopped at 31 to 37 us with no error, after which `linearize` had filled the
rest of the window.
The study therefore keeps the default tolerance, and the two-tone deck now
quits with an error when its transient ends before 110 us.

### 3.7 What the next issues take from here

This section gives what the first stage left to the core. The Gm stage
leaves about 16 dB above the +3 dBm row at its worst corner, so the switches
and TIA may take most of it. Rf of 7.0 kohm gives 22.6 dB by the
hand formula at `tt`, and Cf of 50.5 pF holds the 450 kHz pole. The stage
draws 0.64 mA at `tt` and 0.70 mA at `ff_cold`, so the TIAs, LO and bias have
about 0.8 mA. The half-width fault raises the stage's own `tt` figure, so the
fault entry of the next issue is expected to be listed with the figure it
reaches rather than caught, unless the whole core changes that.

## 4. Mixer core

### 4.1 Pins

The core `mixer_core` holds the Gm stage, Cc, the two quads, the two TIAs
and the bias. The table gives its ports in their schematic order.

| Pin | Direction | Function |
|---|---|---|
| `rf_p`, `rf_n` | in | RF input, AC coupled into the Gm stage |
| `lo_ip`, `lo_in`, `lo_qp`, `lo_qn` | in | quad gates of the phases I+, I-, Q+, Q- |
| `dcoc_i_p`, `dcoc_i_n`, `dcoc_q_p`, `dcoc_q_n` | in | TIA inputs, where the DCOC DACs inject their current |
| `if_i_p`, `if_i_n`, `if_q_p`, `if_q_n` | out | IF outputs at 0.5 V common mode |
| `iref` | in | 10 uA reference current into the pin |
| `vdd`, `vss` | supply | 1.8 V and ground |

The gates fire in the order I+, Q+, I-, Q-, each a quarter LO period after the
one before. For RF above LO the Q output therefore leads the I output by 90
degrees (DR-22), and the project row `iq_order` holds the `conv` bench's lead
between 85 and 95 degrees.

### 4.2 LO envelope

The core's benches drive the quad gates with trapezoidal pulses, except `iip3`,
whose B sources draw logistic edges of the same 50 % crossings and 10 to 90 %
time (section 5.1). Until the LO generator is built, the envelope below is
provisional. Its values round
outward the figures of the divide-by-4 probe that REDPAL Architecture, section
5.3 reports (gaps of 22 to 157 ps, duty of 23.3 to 24.9 %, slowest edge 158
ps). The duty is each phase's on-time between its 50 % points over the LO
period, the gap is the time between one phase's falling 50 % point and the
next phase's rising one, and the edge is the 10 to 90 % time.

| Figure | Bound | Reason |
|---|---|---|
| duty | 23.0 to 25.0 % | the probe's range, and no overlap at 50 % points |
| gap | 20 to 160 ps | the probe's 22 to 157 ps |
| edge | at most 160 ps | the probe's slowest edge, 158 ps |
| I-to-Q on-time difference | at most 25 ps | 0.07 dB of I/Q imbalance by sin(pi D), a third of the 0.2 dB row |

The `conv` bench takes the smallest gap, the longest edge and the largest
difference, with the I phases 25 ps shorter than the Q phases (DR-16, DR-24).
The `startup` bench needs no end of the envelope and runs 2.4 ns pulses with
200 ps ramps.

### 4.3 TIA and OTA

Each TIA is an RC-feedback stage around a two-stage Miller OTA,
`blocks/mixer/schematic/tia.spice` and `ota.spice`. Rf is 9.45 kohm of
res_high_po (1.41 um wide, 39.8 um long), Cf 37.1 pF of cap_mim_m3_1, and a
10 pF capacitor between the TIA inputs filters the LO harmonics. The OTA has
a low-threshold PMOS input pair (pfet_01v8_lvt, L 1 um), because the input
common mode sits near 0.5 V and a pfet_01v8 of L 1 um needs about 1.26 V of
Vsg at the slow-cold crossing, which a 1.62 V supply cannot hold. The
first-stage loads are NMOS of L 1 um whose common mode two 100 kohm resistors
hold. The second stage mirrors them at four times their current and half
their density, and a 4 pF Miller capacitor with a 2 kohm zero resistor
compensates it. The table gives its currents and its loop at `tt`, from the
operating point and AC runs of sections 6.1 and 7.2.

| Part | Value |
|---|---|
| first stage | 36 uA tail, 18 uA a side |
| second stage | 120 uA a side from the PMOS sources, 73 uA in the mirror, 17 uA in the CMFB sink and 29 uA through Rf to the level-shift sink |
| CMFB amplifier and references | 10 uA each |
| total, each TIA | 315 uA at `tt`, 326 uA at `ff_cold` |
| loop gain in place | 36.8 dB at 100 kHz and 32.7 dB at 160 kHz with the quads' Rs, unity at 5.1 MHz, 81 degrees of phase margin |

Each TIA input carries a 30 uA NMOS sink of L 3 um, so 30 uA flows through
each Rf from the output to the input. The outputs therefore sit 0.28 V
above the inputs, and the CMFB holds them at 10 uA times 78 kohm, 0.77 V at
`tt`, with the inputs near 0.5 V. By hand their noise current, about
1.4 pA/rtHz each, is near that of Rf, 1.3 pA/rtHz, and about a quarter of
the Gm stage's output noise current. The output stage's
common mode is held by a PMOS-input CMFB amplifier that drives NMOS sinks at
the outputs.

The TIA has two start-up paths (DR-20). With the outputs at VDD, Rf pulls
the inputs toward VDD and the PMOS pair turns off. The CMFB amplifier then
sees a high common mode and turns the output sinks fully on, which pulls the
outputs and, through Rf, the inputs back down until the pair conducts. The
level-shift sinks draw 80 uA from the outputs through Rf as well, so the
outputs fall even where the CMFB stays off. The first TIA had the CMFB path
alone, and a CMFB on the output PMOS sources instead stayed latched at the
slow-cold crossing for 20 us in a one-off run. With the level-shift sinks in
place that single change no longer latches, and the `startup` bench read
4.3 mV at worst with it, so the planted fault `tia_no_startup` now removes
both paths (section 6.6).

### 4.4 Results on the schematic

The table gives the rows that `signoff run signoff/mixer.toml` judges on the
schematic of `mixer_core`, with the worst value over the paths and cases and
its margin to the limit. The figures come from the study's runs of the
benches' own decks, `conv` with bypass from `make -C blocks/mixer/study
levers` and `startup` run the same way, which `.ci/run` repeats.

| Row | Limit | `tt` | `ss_hot` | `ff_cold` | Margin |
|---|---|---|---|---|---|
| gain, I and Q (dB) | at least 18 | 20.60, 20.67 | 20.47, 20.54 | 20.62, 20.69 | 2.47 dB |
| iq_imbalance, stretch (dB) | at most 0.2 | 0.069 | 0.068 | 0.069 | 0.131 dB |
| iq_order (deg) | 85 to 95 | 89.98 | 90.01 | 90.00 | 4.98 deg |
| startup, worst case (mV) | at most 25 | 3.24 | 4.30 | 1.16 | 20.70 mV |

The imbalance comes from the 25 ps on-time difference alone, since no mismatch
is simulated, and sin(pi D) predicts 0.069 dB for duties of 24.675 and 24.925
%. The three start-up cases settle to the same steady state within 1000 LO
periods, so each path reads one value three times. The first core read
21.47 dB of gain at `tt` and 20.85 dB at `ss_hot`, and the second core 20.67
and 20.48 dB.

The hand formula of section 2.1 takes Gm as half the sum of the main
devices' gm at the operating point, 1.410 mS at `tt`, 1.209 mS at `ss_hot`
and 1.701 mS at `ff_cold`. With each corner's Rf it gives 21.6, 21.7 and
21.6 dB, and the schematic reads 1.0 to 1.2 dB lower on the I path. The duty
of 24.68 % instead of 25 % takes 0.07 dB of it, and the rest goes to the
switches, Cc, the auxiliary devices, the OTA's finite gain and the CMFB sense
resistors. The comparison holds the gain within 2 dB of the hand value, which
catches a factor of 2 in current or voltage gain (6 dB).

### 4.5 Cost

`mixer_core` at schematic level with pulse LO costs about 8 CPU s per
simulated us with a 0.1 ns step cap (`conv` as first written, 120 s for 15 us
at `tt`), 5.8 CPU s per us with a 0.3 ns cap (`conv` now, 263 s for 15 us at
each of the three corners) and 4.8 CPU s per us with a 0.5 ns cap (`startup`,
144 s for 30 us at `ss_hot`), all with one thread. The 0.3 ns cap moved the
gain by 0.02 dB against the 0.1 ns cap. These rates are the first core's,
and the core as drawn now ran `conv` with bypass in 110 to 125 CPU s at each
corner beside up to sixteen other runs (section 7.8). The planted fault reran
`startup` at all three corners and read 1288 mV at `ff_cold` on the first
core, 1069 mV on the second (section 6.6) and 1067 mV on the core as drawn
now, in a one-off run of the patched deck, against the 25 mV row. `signoff/budget.md`
counts every CI run.

## 5. IIP3 and bandwidth of the core

### 5.1 Benches

The `iip3` bench drives `mixer_core` with tones at 100.1 and 100.13 MHz of
-25 dBm each, LO 100 MHz, and the quad gates at the envelope's largest gap of
160 ps and longest edge of 160 ps. It settles for 500 LO periods and then runs
exactly 100 us, on which the tones at 100 and 130 kHz, the IM3 products at 70
and 160 kHz and the IM5 products at 40 and 190 kHz fall on bins. The gates are
B sources with logistic edges of the same 50 % crossings and 10 to 90 % time as
the trapezoids of the other benches. They set no breakpoints, so with trtol
1000 every time step is the step cap, and the grid is fixed and divides the
2.5 ns between gates (DR-43). The deck runs one level at every corner, on
the setting that the band table of section 5.8 chooses. It prints its grid
step, its reltol, its accepted time points and the points beyond its grid's
count.

`iip3_post.py` refers each product to the input through the gain at its own
frequency and prints two figures per path from the same FFT (DR-5, DR-37).
`iip3_im3_dbm` reads the stronger IM3 product alone. `iip3_dbm` bounds the
fifth-order part of each IM3 product by five times its IM5 neighbour (40 kHz
beside 70 kHz, 190 kHz beside 160 kHz), since a memoryless a5 adds 25/8 a5 A^5
to IM3 and 5/8 a5 A^5 to IM5, and reads the stronger side of |IM3| + 5 |IM5|.
The specification's `iip3` row judges `iip3_dbm` at every corner, and the
guarantee row `iip3_guarantee_ff_cold`, the half-width fault and every comparison
judge `iip3_im3_dbm`, because the bound also counts the simulator's IM5. The
bench also prints the stronger IM3 and IM5 products in dBc and the peak
differential IF swing `swing_v`. The script refuses a trace whose tones are not
the strongest bins near their own or lie 3 dB or more apart, and reads its
tone level, tones and window from the bench deck. It prints each IIP3 figure
again less the band of the run's setting, as section 5.8 describes.

The `bw` bench drives fourteen tones at 50 to 1000 kHz offsets, -48 dBm each,
in one 20 us window after 5 us of settling, with the quad gates at the
envelope's smallest gap of 20 ps and longest edge. `bw_post.py` finds the
-3 dB point against the largest tone gain, which is the 50 kHz tone's (DR-6).
`conv` and `bw` run with bypass=1 (section 5.6).

### 5.2 Bandwidth

The table gives the bandwidth of the `bw` bench's deck with bypass on the
schematic of `mixer_core`, from `make -C blocks/mixer/study levers`, which
`.ci/run` repeats, beside the pole 1/(2 pi Rf Cf) of section 2.2 at each
corner's Rf and Cf.

| Corner | Hand pole (kHz) | I (kHz) | Q (kHz) | Read over hand |
|---|---|---|---|---|
| `tt` | 454 | 470.7 | 471.2 | 1.04 |
| `ss_hot` | 346 | 363.7 | 363.8 | 1.05 |
| `ff_cold` | 614 | 629.1 | 630.3 | 1.02 |

The row asks for 300 kHz, so the margin is 63.7 kHz at `ss_hot`. The core
reads 2 to 5 % above the Rf Cf pole, as the second core did with Rf of 7.0
kohm and Cf of 50 pF. The first core read 5 to 16 % below
it, 328.3 kHz at worst at `ss_hot`, with 3 to 7 times less OTA loop gain in
place (section 6.1). No run has separated what remains, the kit's Rf and Cf
against their hand values and the OTA's finite gain-bandwidth. On the first
core a one-off run of the bench's own folder read 328.23 kHz at `ss_hot`
with the 0.3 ns step cap against 328.36 kHz at 0.1 ns.

### 5.3 IIP3

The table gives the figures of the `iip3` bench at each corner on the core
as drawn now, from section 7. They are the own readings of the band table of section 5.8,
which `signoff run signoff/mixer.toml` repeats on the same netlist and
setting in `.ci/run`. Every corner runs the 0.1 ns grid at reltol 1e-4. The
band column gives the larger band of the two paths, from IM3 alone and with
the bound, and the guarded columns each figure less its own path's band.
The IM3 and IM5 columns give the stronger product of each kind over both
paths, in dBc of the input tone.

| Corner | `iip3_dbm` I, Q (dBm) | `iip3_im3_dbm` I, Q (dBm) | Band IM3, bound (dB) | `iip3_guarded_dbm` I, Q (dBm) | `iip3_im3_guarded_dbm` I, Q (dBm) | IM3 (dBc) | IM5 (dBc) | `swing_v` I, Q (V) |
|---|---|---|---|---|---|---|---|---|
| `tt` | 11.44, 11.46 | 15.82, 15.83 | 14.41, 11.97 | -0.52, -0.30 | 1.41, 1.72 | -81.6 | -90.8 | 0.381, 0.381 |
| `ss_hot` | 16.08, 16.11 | 21.75, 21.53 | 10.77, 8.74 | 7.38, 7.36 | 10.99, 10.99 | -93.1 | -96.9 | 0.373, 0.373 |
| `ff_cold` | 18.02, 18.05 | 20.86, 20.86 | 3.85, 5.25 | 12.77, 12.89 | 17.04, 17.01 | -91.7 | -106.0 | 0.387, 0.387 |

The specification's `iip3` row of +3 dBm holds on `iip3_dbm` at every
corner, with 8.44 dB to spare at `tt`. Held at the limit plus the band, the
`iip3_guarded` row holds at `ss_hot` and `ff_cold`, by 4.36 dB at
`ss_hot`, and misses at `tt` by 3.52 dB. There the 0.1 ns grid reads the
cancelled core 7 to 14 dB under its runs on the 1/30 and 1/90 ns grids,
which read `iip3_dbm` +19.0 and +23.3 dBm, so the band is the grid's floor
and not the circuit's (section 7.4). The miss stands in `signoff/pending`
as `mixer:spec:iip3_guarded/schematic`. The guarantee row at `ff_cold`
holds on `iip3_im3_guarded_dbm` by 4.01 dB against its +13 dBm (section
7.7). The second core read `iip3_dbm` +13.24, +14.97 and +11.29 dBm and
`iip3_im3_dbm` +22.52, +18.70 and +14.55 dBm at `tt`, `ss_hot` and
`ff_cold` on the same setting, with bands of 4.8 to 7.1 dB. The peak
differential swing of 0.37 to 0.39 V is what the TIA outputs near 0.77 V
carry (REDPAL Architecture, section 5.3).

### 5.4 The floor against the cost at `tt`

A figure of a switched core depends on the simulator's setting (DR-31,
DR-38). This study first counted a setting as converged for a core when a
run three times tighter read each IM3 product of each path within 0.5 dB.
On a fixed grid three times tighter means a third of the step, and with the
pulse gates a third of reltol. The tables below show that the rule cannot
be met at `tt`, because the fixed grid's readings scatter rather than settle
(DR-44). Section 5.8 judges each setting by its band instead. Every core
that a later comparison or sizing uses (real or ideal TIAs, a redesign, a
point near the null) is judged for itself at each corner that it uses. One
core's setting says nothing of another's, since going from 1/30 to 1/90 ns
moved the real core's IM3 by 0.9 dB and the ideal-TIA core's by 24 dB
(DR-39).

The tables give the cases of `make -C blocks/mixer/study floor` at `tt` and
-25 dBm per tone, as `python3 floor.py table` wrote them from the run
folders. Each case runs the bench deck with its own gate sources, tolerance,
step and TIA, and with the kit's `set ngbehavior=hsa` as `signoff` runs it.
A pulse case drives the gates with the first bench's trapezoids of the same
envelope, with the step capped at 0.3 ns and the trace sampled every
0.25 ns. A smooth case drives the bench's logistic gates on a fixed grid of
the step named (100ps is 0.1 ns, 33ps is 1/30 ns, 11ps is 1/90 ns). A case
without a tolerance in its name runs ngspice's default reltol of 1e-3. The
ideal TIA is a VCVS of gain 1e5 with the same Rf, Cf and 10 pF, a study
netlist and never a signed-off cell. The IM3 columns give each product in
dBc of the input tone, the IIP3 columns `iip3_im3_dbm` and `iip3_dbm`, and
the gain is the 100 kHz tone's on the I path. CPU s is the run's own user
and system time with one thread, beside up to eleven other runs on eight
cores.

The first table gives the core as drawn.

| Case | IM3 I 70k | IM3 I 160k | IM3 Q 70k | IM3 Q 160k | IIP3 IM3 I | IIP3 IM3 Q | IIP3 bound I | IIP3 bound Q | Gain I | Points (M) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| real_pulse_default | -73.7 | -70.4 | -73.6 | -70.0 | +10.22 | +10.01 | +6.76 | +6.87 | 21.159 | 1.07 | 612 |
| real_pulse_1e-04 | -74.5 | -72.0 | -73.6 | -71.9 | +10.98 | +10.96 | +9.58 | +9.54 | 21.154 | 1.48 | 1034 |
| real_pulse_3e-05 | -77.5 | -73.7 | -76.6 | -74.2 | +11.87 | +12.09 | +10.15 | +9.90 | 21.152 | 1.96 | 1531 |
| real_pulse_1e-05 | -80.3 | -75.7 | -79.4 | -76.1 | +12.84 | +13.06 | +10.56 | +10.13 | 21.155 | 2.62 | 2013 |
| real_pulse_3e-06 | -78.5 | -75.3 | -78.2 | -75.5 | +12.65 | +12.73 | +10.46 | +10.50 | 21.160 | 3.67 | 2826 |
| real_pulse_1e-04_bypass | -74.4 | -72.0 | -74.1 | -71.8 | +11.00 | +10.88 | +9.91 | +9.46 | 21.156 | 1.48 | 843 |
| real_pulse_3e-05_bypass | -77.6 | -73.7 | -76.6 | -74.2 | +11.86 | +12.10 | +10.04 | +9.68 | 21.152 | 1.96 | 1162 |
| real_pulse_1e-05_bypass | -80.3 | -75.6 | -79.4 | -76.1 | +12.80 | +13.03 | +10.53 | +10.03 | 21.156 | 2.62 | 1606 |
| real_pulse_3e-06_bypass | -78.5 | -75.3 | -78.1 | -75.5 | +12.64 | +12.73 | +10.41 | +10.44 | 21.160 | 3.67 | 2231 |
| real_smooth_100ps_default | -77.9 | -74.4 | -77.2 | -74.8 | +12.21 | +12.39 | +7.00 | +7.05 | 21.215 | 1.00 | 482 |
| real_smooth_100ps_1e-04 | -77.5 | -74.7 | -77.5 | -74.7 | +12.34 | +12.33 | +8.86 | +8.86 | 21.214 | 1.00 | 585 |
| real_smooth_100ps_3e-05 | -77.5 | -74.6 | -77.5 | -74.6 | +12.28 | +12.28 | +8.81 | +8.80 | 21.208 | 1.00 | 615 |
| real_smooth_100ps_1e-05 | -76.2 | -74.1 | -75.6 | -74.1 | +12.03 | +12.06 | +9.16 | +9.28 | 21.263 | 1.00 | 595 |
| real_smooth_100ps_3e-06 | -67.7 | -66.2 | -65.8 | -71.2 | +8.11 | +7.88 | +4.80 | +0.11 | 21.237 | 1.09 | 729 |
| real_smooth_33ps_1e-04 | -77.4 | -75.7 | -77.4 | -75.7 | +12.86 | +12.86 | +10.70 | +10.68 | 21.207 | 3.00 | 1551 |
| real_smooth_11ps_1e-04 | -76.7 | -74.8 | -76.7 | -74.8 | +12.42 | +12.42 | +10.59 | +10.58 | 21.204 | 9.00 | 4932 |

The second table gives the same core with ideal TIAs.

| Case | IM3 I 70k | IM3 I 160k | IM3 Q 70k | IM3 Q 160k | IIP3 IM3 I | IIP3 IM3 Q | IIP3 bound I | IIP3 bound Q | Gain I | Points (M) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ideal_pulse_1e-04 | -87.5 | -88.3 | -91.6 | -88.4 | +18.75 | +19.21 | +10.83 | +12.15 | 21.532 | 1.52 | 706 |
| ideal_pulse_3e-05 | -90.0 | -90.7 | -89.5 | -90.4 | +19.99 | +19.75 | +14.16 | +14.20 | 21.527 | 1.94 | 978 |
| ideal_pulse_1e-05 | -94.8 | -95.9 | -95.4 | -95.2 | +22.42 | +22.59 | +13.32 | +13.10 | 21.526 | 2.61 | 1496 |
| ideal_pulse_3e-06 | -103.8 | -104.3 | -104.8 | -102.9 | +26.88 | +26.44 | +13.50 | +13.19 | 21.526 | 3.54 | 2272 |
| ideal_smooth_100ps_1e-04 | -80.2 | -80.3 | -80.2 | -80.3 | +15.09 | +15.10 | +12.02 | +12.00 | 21.639 | 1.00 | 323 |
| ideal_smooth_100ps_3e-05 | -83.8 | -83.5 | -83.7 | -83.6 | +16.74 | +16.80 | +10.95 | +10.89 | 21.562 | 1.00 | 327 |
| ideal_smooth_100ps_1e-05 | -82.3 | -82.3 | -82.3 | -82.4 | +16.14 | +16.14 | +12.79 | +12.79 | 21.657 | 1.00 | 332 |
| ideal_smooth_100ps_3e-06 | -65.2 | -62.8 | -62.6 | -65.3 | +6.38 | +6.28 | +1.45 | +2.42 | 21.627 | 1.10 | 446 |
| ideal_smooth_33ps_1e-04 | -71.6 | -73.1 | -70.8 | -71.7 | +10.82 | +10.38 | +6.20 | +6.40 | 21.596 | 3.00 | 809 |
| ideal_smooth_11ps_1e-04 | -95.8 | -95.7 | -95.9 | -95.8 | +22.83 | +22.89 | +13.68 | +13.68 | 21.586 | 9.02 | 2891 |

No setting tried is converged for the core as drawn. On the fixed grid, 1/30
ns against 1/90 ns moved the IM3 products by 0.7 dB at 70 kHz and 0.9 dB at
160 kHz, and 0.1 ns against 1/30 ns moved the 160 kHz product by 1.0 dB.
With the pulse gates, reltol 1e-5 against 3e-6 moved the 70 kHz products by
1.8 and 1.2 dB, and each threefold step from 1e-4 to 1e-5 moved them by
about 3 dB. On the 0.1 ns grid the real core read within 0.1 dB at reltol
1e-4 and 3e-5 and within 0.4 dB at the default, but 1e-5 moved its 70 kHz
products by 1.3 and 1.9 dB. At 3e-6 the grid was no longer fixed, since
ngspice cut steps below the cap (1.09 M points against 1.00 M), and the IM3
products rose by 3 to 10 dB for the real core and 17 to 20 dB for the
ideal-TIA core. Bypass read each pulse case within 0.1 dB in IM3 (0.5 dB on
one product at 1e-4), 0.08 dB in IIP3 from IM3 alone and 0.002 dB in gain,
and saved 18 to 24 % of its time. The IIP3 from IM3 alone of the four
tightest cases (pulse at 1e-5 and 3e-6, grids of 1/30 and 1/90 ns) lies
between +12.42 and +13.06 dBm, and their gain within 0.06 dB.

The bench ran `tt` on the 1/30 ns grid at reltol 1e-4 until section 5.8
chose its setting by the band. Its IIP3 from IM3 alone read 0.44 dB above
the 1/90 ns grid and 0.21 dB above the pulse case at 3e-6.

The ideal-TIA core is further from convergence. With the pulse gates its IM3
fell from about -88 dBc at reltol 1e-4 to about -104 dBc at 3e-6, and the
grids of 0.1, 1/30 and 1/90 ns at 1e-4 read about -80, -72 and -96 dBc. No
comparison of the real and the ideal-TIA core stands on these settings, so
the study of the back end must first find a setting that converges for both
(DR-39).

### 5.5 Corners and the fifth-order products

The table gives the core as drawn at `ss_hot` and `ff_cold`, from the same
study, with the pulse gates at the default tolerance and at 3e-6 beside two
grids.

| Case | IM3 I 70k | IM3 I 160k | IM3 Q 70k | IM3 Q 160k | IIP3 IM3 I | IIP3 IM3 Q | IIP3 bound I | IIP3 bound Q | Gain I | Points (M) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| real_pulse_default_ss_hot | -76.7 | -74.6 | -76.9 | -74.6 | +12.32 | +12.31 | +10.97 | +10.93 | 20.581 | 1.07 | 619 |
| real_pulse_3e-06_ss_hot | -76.7 | -73.9 | -76.8 | -73.9 | +11.97 | +11.94 | +9.28 | +9.08 | 20.566 | 3.37 | 2473 |
| real_smooth_250ps_1e-04_ss_hot | -70.4 | -67.9 | -70.2 | -68.1 | +8.97 | +9.06 | +6.07 | +6.08 | 20.743 | 0.40 | 247 |
| real_smooth_33ps_1e-04_ss_hot | -74.2 | -72.3 | -74.3 | -72.3 | +11.15 | +11.13 | +8.32 | +8.26 | 20.579 | 3.00 | 1643 |
| real_pulse_default_ff_cold | -71.9 | -72.2 | -72.2 | -72.2 | +10.96 | +11.08 | +4.41 | +4.41 | 21.835 | 1.08 | 612 |
| real_pulse_3e-06_ff_cold | -75.0 | -73.5 | -75.0 | -73.5 | +11.75 | +11.76 | +10.52 | +10.56 | 21.844 | 3.99 | 3078 |
| real_smooth_250ps_1e-04_ff_cold | -65.4 | -67.2 | -65.6 | -66.9 | +7.72 | +7.82 | +4.24 | +4.66 | 21.958 | 0.40 | 260 |
| real_smooth_33ps_1e-04_ff_cold | -73.8 | -72.8 | -73.8 | -72.8 | +11.41 | +11.40 | +10.81 | +10.80 | 21.897 | 3.00 | 1446 |

Neither outer corner has a setting shown converged. The 1/30 ns grid and
the pulse case at 3e-6 differ by up to 2.5 dB in IM3 at `ss_hot` and 1.2 dB
at `ff_cold`, and no finer case was run there. The bench ran both corners
on the 0.25 ns grid, which costs 250 CPU s a run against 1450 to 1650 on
1/30 ns. At both corners it read each figure below every tighter case of
the table. The lower path's `iip3_dbm` read 6.07 dBm at `ss_hot` against
8.26 and 9.08 dBm on 1/30 ns and with the pulse at 3e-6, and 4.24 dBm at
`ff_cold` against 10.80 and 10.52 dBm. The specification's row was thus
judged on a low figure at both corners, until section 5.8 moved both to the
0.1 ns grid.

A level 3 dB lower shows whether a product is the circuit's. An IM3 product
of the circuit falls 6 dB in dBc for 3 dB less input and an IM5 product 12
dB. The table gives the stronger product over both paths at -25 and -28 dBm
per tone, on each corner's bench grid, from the same study.

| Corner | Grid | IM3 -25 dBm | IM3 -28 dBm | IM3 fall | IM5 -25 dBm | IM5 -28 dBm | IM5 fall |
|---|---|---|---|---|---|---|---|
| `tt` | 1/30 ns | -75.7 | -81.4 | 5.6 | -93.2 | -92.7 | -0.5 |
| `ss_hot` | 0.25 ns | -67.9 | -69.6 | 1.6 | -82.2 | -89.8 | 7.6 |
| `ff_cold` | 0.25 ns | -65.4 | -77.6 | 12.2 | -77.6 | -86.4 | 8.8 |

At `tt` the IM3 products fall 5.6 dB, close to a third-order product's 6 dB,
while the IM5 products rise by 0.5 dB. At `ss_hot` and `ff_cold` on the
0.25 ns grid neither kind falls as the circuit's would, IM3 by 1.6 and
12.2 dB and IM5 by 7.6 and 8.8 dB. So the IM5 products at every corner are
not the circuit's, and `iip3_dbm` bounds the simulator's products as well.
At `ss_hot` and `ff_cold` the IM3 products are not the circuit's either, so
both figures there read the 0.25 ns grid's floor, below the circuit's
value. That stands in `signoff/pending` as `plan:mixer:bench:iip3_im5`.

### 5.6 Cost levers

A lever is adopted for a bench only where it reads within 0.05 dB of gain,
0.3 dB of IIP3 and 1 % of bandwidth of the pulse LO at every corner (REDPAL
Architecture, section 5.6). The table gives `conv` and `bw` at each corner
without and with bypass=1, from `make -C blocks/mixer/study levers`, which
runs each bench's own deck with one line changed. CPU times are those of one
ngspice run with one thread, model loading included, beside other runs.

| Bench | Corner | Without bypass | With bypass | Change | CPU s without, with |
|---|---|---|---|---|---|
| `conv` gain I, Q (dB) | `tt` | 21.4735, 21.5411 | 21.4744, 21.5414 | +0.0009 dB | 98, 74 |
| `conv` gain I, Q (dB) | `ss_hot` | 20.8498, 20.9181 | 20.8450, 20.9128 | -0.0053 dB | 99, 81 |
| `conv` gain I, Q (dB) | `ff_cold` | 22.1814, 22.2483 | 22.1947, 22.2605 | +0.0133 dB | 95, 89 |
| `bw` I, Q (kHz) | `tt` | 408.106, 408.082 | 408.212, 408.057 | +0.03 % | 199, 153 |
| `bw` I, Q (kHz) | `ss_hot` | 328.351, 328.300 | 328.288, 328.862 | +0.17 % | 175, 136 |
| `bw` I, Q (kHz) | `ff_cold` | 517.489, 517.381 | 517.874, 517.340 | +0.07 % | 172, 142 |

Bypass moves the gain by 0.013 dB and the bandwidth by 0.17 % at most and
saves 6 to 25 % of the time, so `conv` and `bw` adopt it. The I/Q imbalance
and the Q lead moved by 0.0011 dB and 0.010 deg at most. The `iip3` bench
does not use bypass, which on a fixed grid was not run in this study.

The `iip3` bench's logistic gates set no breakpoints. The table compares
them on the 1/30 ns grid with the pulse gates at reltol 3e-6, the tightest
pulse case, at each corner, from the cases of sections 5.4 and 5.5. The
IIP3 columns give the lower path.

| Corner | Gain I, smooth, pulse (dB) | Change | `iip3_im3_dbm`, smooth, pulse (dBm) | Change | `iip3_dbm`, smooth, pulse (dBm) | Change |
|---|---|---|---|---|---|---|
| `tt` | 21.207, 21.160 | +0.047 dB | 12.86, 12.65 | +0.21 dB | 10.68, 10.46 | +0.22 dB |
| `ss_hot` | 20.579, 20.566 | +0.013 dB | 11.13, 11.94 | -0.81 dB | 8.26, 9.08 | -0.82 dB |
| `ff_cold` | 21.897, 21.844 | +0.053 dB | 11.40, 11.75 | -0.35 dB | 10.80, 10.52 | +0.28 dB |

The logistic gates meet the rule at `tt` only. At `ss_hot` they read IIP3
0.8 dB lower, and at `ff_cold` the gain 0.053 dB higher and IIP3 from IM3
alone 0.35 dB lower. Neither gate source is converged at either corner, so
the comparison sets two floors against each other. The bench keeps the
logistic gates because the pulse gates at a tolerance that the budget holds
read much further off, 1.7 dB under their own 3e-6 case at `tt` at reltol
1e-4, and because the outer corners run on the 0.25 ns grid, which reads
below both. The miss stands in `signoff/pending` as
`plan:mixer:bench:iip3_gates`.

### 5.7 Half-width fault and cost

The planted fault `aux_half_width` halves the width of every finger of Mn3-4
and Mp3-4 and reruns the guarantee row, now `iip3_guarantee_ff_cold` at
`ff_cold` on the bench's 0.1 ns grid. With the fault the core as drawn now
reads `iip3_im3_dbm` +16.06 dBm with a band of 1.74 dB, against +20.86 dBm
with a band of 3.85 dB intact (section 5.8), so the fault is not caught.
The drop of 4.8 dB lies under twice the larger band, 7.7 dB, and section
7.7 gives the attempts. The fault stays in `signoff/mixer.toml` and is
listed in `signoff/pending` with these figures. On the second core, with
the row at `tt`, it read +19.55 dBm against +22.52 dBm intact, and on the
first core +12.03 dBm against +12.33 dBm, both on the 0.1 ns grid.

`signoff/budget.md` counts every run of CI with its CPU time.

### 5.8 Bands of the bench's settings

A setting of the `iip3` bench is judged by five readings of the same
netlist at each corner. They are its own, runs three and nine times tighter
in step, and runs three and nine times tighter in reltol at its own step.
Their spread, the greatest less the least, is the setting's band at that
corner (REDPAL Architecture, section 5.5). No reading is taken as the truth,
because the fixed grid's readings scatter rather than settle (DR-44).

A row holds a reading at its limit plus the band. `iip3_post.py` prints each
figure less the band as `iip3_guarded_dbm` and `iip3_im3_guarded_dbm`, and
the rows `iip3_guarded` at every corner against +3 dBm and
`iip3_guarantee_ff_cold` at `ff_cold` against +13 dBm judge them (DR-45). The `iip3` row stays on `iip3_dbm` as the
specification writes it. A comparison or a fault counts only where its
difference exceeds twice the larger band of its two readings, and a
comparison whose band exceeds its tolerance is undecided, which fails.
`blocks/mixer/benches/bands.py` holds both rules.

The post script finds the band in `blocks/mixer/benches/iip3_bands.toml` by
the digest of the netlist that the run simulated, the corner, and the grid
step and reltol that the run prints. The digest is the first 16 hex digits
of a SHA-256 of the netlist's subcircuits, sorted by name, with comments,
case and spacing normalized. A netlist that the table does not hold fails
the run, so a changed schematic or an extracted core reopens the bench
until the floor study has read it (DR-47).

The bench prints its accepted time points less the count of its grid as
`extra_points`, and the row `iip3_grid` holds them to zero (DR-49). A short
run of the bench deck at `tt` on the 0.1 ns grid, 1 us after 0.5 us of
settling, took 950 extra points at reltol 3e-6 and none at 1e-4
(`tests/test_iip3_grid.py`, which requires the first to fail the row and the
second to pass it).

The floor study's table command, `python3 floor.py table --bands`, writes
the band table below from the study's run folders. Each run is a floor study
case of section 5.4 with its own step and reltol, and a case whose deck
differs from the one that the schematic and its setting give now, blank,
comment and `.csparam` lines aside, is run again. The same command writes `iip3_bands.toml`.

<!-- band table begins -->
<!-- Written by blocks/mixer/study/floor.py table from iip3_bands.toml. -->

The readings ran on these netlists of `mixer_core`, named by the digest that `bands.netlist_digest` takes of their subcircuits.

| Core | Netlist digest |
|---|---|
| aux_half_width | `a68e4119fd3ddacf` |
| intact | `b899681af5028b3c` |

The table gives `iip3_im3_dbm`, from IM3 alone, in dBm, per corner, core, setting and path.

| Corner | Core | Setting | Path | own | step/3 | step/9 | reltol/3 | reltol/9 | Band | Reading less band |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | intact | 0.1 ns at reltol 1e-4 | if_i | +15.82 | +25.79 | +30.23 | +15.84 | +17.05 | 14.41 | +1.41 |
| `tt` | intact | 0.1 ns at reltol 1e-4 | if_q | +15.82 | +25.33 | +29.93 | +15.84 | +17.05 | 14.11 | +1.72 |
| `ss_hot` | intact | 0.1 ns at reltol 1e-4 (bench) | if_i | +21.75 | +15.20 | +15.29 | +20.90 | +10.99 | 10.77 | +10.99 |
| `ss_hot` | intact | 0.1 ns at reltol 1e-4 (bench) | if_q | +21.53 | +15.18 | +15.26 | +20.77 | +10.99 | 10.54 | +10.99 |
| `ff_cold` | intact | 0.1 ns at reltol 1e-4 (bench) | if_i | +20.86 | +22.75 | +23.91 | +20.39 | +20.08 | 3.83 | +17.03 |
| `ff_cold` | intact | 0.1 ns at reltol 1e-4 (bench) | if_q | +20.86 | +22.67 | +23.95 | +20.39 | +20.09 | 3.85 | +17.01 |
| `ff_cold` | aux_half_width | 0.1 ns at reltol 1e-4 | if_i | +16.07 | +17.69 | +17.23 | +15.99 | +15.93 | 1.77 | +14.30 |
| `ff_cold` | aux_half_width | 0.1 ns at reltol 1e-4 | if_q | +16.06 | +17.67 | +17.19 | +15.98 | +15.93 | 1.74 | +14.32 |

The table gives `iip3_dbm`, with the fifth-order bound, in dBm, per corner, core, setting and path.

| Corner | Core | Setting | Path | own | step/3 | step/9 | reltol/3 | reltol/9 | Band | Reading less band |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | intact | 0.1 ns at reltol 1e-4 | if_i | +11.44 | +18.95 | +23.41 | +11.52 | +12.53 | 11.97 | -0.52 |
| `tt` | intact | 0.1 ns at reltol 1e-4 | if_q | +11.46 | +19.10 | +23.22 | +11.53 | +12.56 | 11.76 | -0.30 |
| `ss_hot` | intact | 0.1 ns at reltol 1e-4 (bench) | if_i | +16.08 | +15.03 | +14.85 | +15.06 | +7.38 | 8.70 | +7.38 |
| `ss_hot` | intact | 0.1 ns at reltol 1e-4 (bench) | if_q | +16.11 | +15.03 | +14.77 | +14.88 | +7.36 | 8.74 | +7.36 |
| `ff_cold` | intact | 0.1 ns at reltol 1e-4 (bench) | if_i | +18.02 | +17.44 | +22.38 | +18.00 | +17.12 | 5.25 | +12.77 |
| `ff_cold` | intact | 0.1 ns at reltol 1e-4 (bench) | if_q | +18.05 | +17.54 | +22.31 | +18.01 | +17.14 | 5.17 | +12.89 |
| `ff_cold` | aux_half_width | 0.1 ns at reltol 1e-4 | if_i | +14.73 | +15.52 | +16.82 | +14.88 | +14.57 | 2.25 | +12.48 |
| `ff_cold` | aux_half_width | 0.1 ns at reltol 1e-4 | if_q | +14.74 | +15.59 | +16.73 | +14.88 | +14.58 | 2.15 | +12.59 |

The table gives the run of each reading, the floor study case of that name, with its CPU seconds and its time points beyond the grid's count.

| Corner | Core | Setting | own | step/3 | step/9 | reltol/3 | reltol/9 |
|---|---|---|---|---|---|---|---|
| `tt` | intact | 0.1 ns at reltol 1e-4 | `real_smooth_100ps_1e-04`, 928 s, +0 | `real_smooth_33ps_1e-04`, 2402 s, +0 | `real_smooth_11ps_1e-04`, 6211 s, +0 | `real_smooth_100ps_3.3e-05`, 824 s, +0 | `real_smooth_100ps_1.1e-05`, 807 s, +0 |
| `ss_hot` | intact | 0.1 ns at reltol 1e-4 | `real_smooth_100ps_1e-04_ss_hot`, 834 s, +0 | `real_smooth_33ps_1e-04_ss_hot`, 2412 s, +0 | `real_smooth_11ps_1e-04_ss_hot`, 6520 s, +0 | `real_smooth_100ps_3.3e-05_ss_hot`, 792 s, +0 | `real_smooth_100ps_1.1e-05_ss_hot`, 736 s, +0 |
| `ff_cold` | intact | 0.1 ns at reltol 1e-4 | `real_smooth_100ps_1e-04_ff_cold`, 911 s, +0 | `real_smooth_33ps_1e-04_ff_cold`, 2598 s, +0 | `real_smooth_11ps_1e-04_ff_cold`, 6458 s, +0 | `real_smooth_100ps_3.3e-05_ff_cold`, 815 s, +0 | `real_smooth_100ps_1.1e-05_ff_cold`, 859 s, +0 |
| `ff_cold` | aux_half_width | 0.1 ns at reltol 1e-4 | `real_smooth_100ps_1e-04_ff_cold_half`, 930 s, +0 | `real_smooth_33ps_1e-04_ff_cold_half`, 2465 s, +0 | `real_smooth_11ps_1e-04_ff_cold_half`, 6061 s, +0 | `real_smooth_100ps_3.3e-05_ff_cold_half`, 900 s, +0 | `real_smooth_100ps_1.1e-05_ff_cold_half`, 900 s, +0 |

The table gives the half-width fault's drop in `iip3_im3_dbm` at `ff_cold` on each setting against twice the larger band of the two cores (DR-46).

| Setting | Path | Intact | Band | Half width | Band | Drop | Twice the larger band | Counts |
|---|---|---|---|---|---|---|---|---|
| 0.1 ns at reltol 1e-4 | if_i | +20.86 | 3.83 | +16.07 | 1.77 | +4.79 | 7.65 | no |
| 0.1 ns at reltol 1e-4 | if_q | +20.86 | 3.85 | +16.06 | 1.74 | +4.80 | 7.70 | no |
<!-- band table ends -->

The table command takes at each corner the cheapest setting whose guarded
figures clear every row there. Where a planted fault reruns a row at that
corner, the setting must also leave that row at least twice the larger band
of the intact and faulted cores below the intact reading, so that a catch
would be the circuit's (DR-46). The bench's setting at each corner follows
from the tables above.

The study reads only the 0.1 ns grid on the core as drawn now. On the
first core the 0.25 ns grid read bands of 1.4 to 6.8 dB and never cleared
a row that the 0.1 ns grid missed, and it cannot resolve IM3 near -95 dBc.
At `ss_hot` and `ff_cold` the 0.1 ns grid clears every row at the limit
plus its band, by 4.36 dB at worst, on `iip3_dbm` at `ss_hot`. At `ff_cold`
it leaves the guarantee row twice the larger band of the intact and faulted
cores, 7.70 dB, under the intact +20.86 dBm, 0.16 dB above the row's +13
dBm. At `tt` it misses the `iip3_guarded` row, since its band there is the
grid's floor under the cancelled core (section 7.4), so no setting that the
study reads is chosen at `tt`.

The bench therefore runs one setting, the 0.1 ns grid at reltol 1e-4, at
every corner, and the miss at `tt` stands in `signoff/pending`.
`tests/test_bands.py` compares the setting with the choice of the band
table where there is one, requires the pending row where there is none,
and compares the table's digests with the netlists built now.

At the bench's setting the half-width fault drops `iip3_im3_dbm` by 4.8 dB
at `ff_cold`, against twice the larger band of 7.7 dB, so a catch in CI
would not count, and the row sits where the faulted core clears it. The
row on the Gm stage's own two-tone IIP3 to which REDPAL Architecture,
section 8, then moves the fault is not written, since that bench does not
drop at half width either (section 7.7).

The band study of the core as drawn now ran 20 cases for 45,400 CPU s, one
thread each, with up to seventeen runs on eight cores. A run of the bench's
setting took 834 to 930 CPU s at the three corners and on the faulted core,
against 2,402 to 2,598 CPU s on the 1/30 ns grid and 6,061 to 6,520 CPU s
on the 1/90 ns grid. The second core's study ran the same 20 cases for
43,883 CPU s.

## 6. Back end out of the Gm stage's way

This section is the record of the second core, which the changes of
section 7 replaced. Its tables were not run again on the core as drawn now
except where section 7 says so.

### 6.1 Hand calculations

In a current-driven passive mixer the Gm stage should set the linearity
(the FM mixer reference, section III.A). The first core's TIAs set it
instead (DR-32). Its real core read `iip3_im3_dbm` +12.3 dBm at `tt`, and
one TIA alone under ideal IF currents read +16.8 dBm open and +12.0 dBm
with 4 kohm across its inputs, in one-off runs of the TIA alone at reltol
1e-6. The calculations below give the causes and what the redesign of
section 6.2 must change.

The quads connect each TIA input to one Gm output for a quarter of the LO
period and to the other output, with the opposite sign, for another
quarter. An IF voltage v at the TIA inputs therefore drives a current v
s(t) / Rout into the Gm outputs, where s(t) is +1, 0, -1, 0 over the
quarters, and the TIA takes back v s(t)^2 / Rout on average, half of v /
Rout. The TIA's source resistance is then

    Rs = 2 Rout

and the OTA works at a noise gain NG = 1 + Rf / Rs, less the 10 pF input
capacitor's share at the IF. The OTA's loop gain at an IF f is its
open-loop gain A(f) = gm1 / (2 pi f Cc) over the noise gain of Rf || Cf
against Rs || 2 Cin. The input pair has gm1 of 0.23 mS at `tt`, 0.21 mS at
`ss_hot` and 0.28 mS at `ff_cold` at 18 uA a side. The first OTA's Cc was
7.9 pF and the redesigned one's is 4.1 pF.

Three runs check the hand values. An AC run of the Gm stage alone gives
Rout. A transient run of the Gm stage, Cc and both quads, with the TIA
inputs held by 0.5 V sources, one pair carrying +-1 mV at 100 kHz, gives
Rs. An AC run of the OTA with its feedback network and 2 Rs across its
inputs, broken at the inputs behind 1 MH chokes, gives the loop gain. The
table gives the first core, from one-off runs of its schematic at commit
0ad2df3 with the same three decks, outside the Makefile. Each loop column gives the hand value, then the
run's.

| Corner | Rout (kohm) | Rs by hand (kohm) | Rs run (kohm) | Noise gain | Loop 70 kHz (dB) | Loop 100 kHz (dB) | Loop 130 kHz (dB) | Loop 160 kHz (dB) |
|---|---|---|---|---|---|---|---|---|
| `tt` | 2.24 | 4.5 | 5.40 | 2.30 | 28.3, 26.6 | 25.2, 24.1 | 23.1, 22.1 | 21.4, 20.5 |
| `ss_hot` | 3.40 | 6.8 | 9.12 | 1.90 | 28.8, 26.8 | 25.8, 24.1 | 23.7, 22.0 | 22.0, 20.4 |
| `ff_cold` | 1.33 | 2.7 | 3.45 | 2.68 | 28.1, 27.0 | 25.0, 24.8 | 22.8, 23.0 | 21.1, 21.5 |

The next table gives the second core, as `python3 backend.py table`
wrote it from the runs of `make -C blocks/mixer/study backend`. Section 7.2
gives the core as drawn now. The phase
margin is 180 degrees less the loop's phase lag at unity gain.

| Corner | Rout (kohm) | Rs by hand (kohm) | Rs run (kohm) | Noise gain, Rf / Rs | Loop 70 kHz, hand, run (dB) | Loop 100 kHz, hand, run (dB) | Loop 130 kHz, hand, run (dB) | Loop 160 kHz, hand, run (dB) | Unity (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | 32.2 | 64.4 | 92.7 | 1.08 | 41.3, 39.4 | 38.1, 36.7 | 35.8, 34.6 | 33.9, 32.8 | 5.42 | 79 |
| `ss_hot` | 39.6 | 79.2 | 83.0 | 1.10 | 40.5, 37.4 | 37.3, 34.6 | 34.9, 32.3 | 32.9, 30.4 | 4.27 | 80 |
| `ff_cold` | 23.0 | 46.0 | 47.3 | 1.12 | 42.9, 40.9 | 39.7, 38.6 | 37.4, 36.7 | 35.6, 35.0 | 7.35 | 79 |

Rs runs 1.2 to 1.4 times the hand value for the first stage and 1.0 to 1.4
times for the second. The Gm output capacitance holds charge
from one quarter to the next, and the gaps of 160 ps leave the output open,
neither of which the hand model counts. The loop gains by hand lie between
0.4 dB under and 3.1 dB above the runs'. In place the loop gain rose by 10 to 14 dB at 70 to
160 kHz, 5.7 dB of it from the smaller Cc and the rest from the noise gain,
which fell from 1.9 to 2.7 to about 1.1.

At a fixed output swing a third-order term of the OTA's output stage is
divided by the loop gain, so the TIA's IM3 in dBc should fall by the rise
in loop gain, 10 to 14 dB. Section 6.3 compares that with the runs.

The output swing available at `ss_hot` and at the slow-cold crossing is
set by the output stage's saturation voltages and by the current it can
send into its load. The load of one output at 160 kHz is Rf in parallel
with Cf and the CMFB's 50 kohm sense resistor, by hand at each corner's
passives. The class-A stage can raise an output until its mirror and CMFB
sink carry no current, so the current-limited swing is that current times
the load. The table gives both limits from the operating points of the TIA
alone as `python3 backend.py table` wrote it.

| Corner | VDD (V) | Output (V) | Input (V) | Lowest output, mirror or sink at saturation (V) | Highest output, source at saturation (V) | Mirror and sink current (uA) | Load at 160 kHz (kohm) | Current-limited swing (V) |
|---|---|---|---|---|---|---|---|---|
| `tt` | 1.80 | 0.773 | 0.498 | 0.149 | 1.691 | 91 | 5.86 | 0.53 |
| `ss_hot` | 1.62 | 0.846 | 0.526 | 0.156 | 1.498 | 86 | 6.69 | 0.57 |
| `ss_cold` | 1.62 | 0.760 | 0.459 | 0.117 | 1.526 | 80 | 6.34 | 0.51 |

The current limit of 0.51 to 0.57 V a side comes first, well inside the
saturation limits. Two tones at -25 dBm swing each output about 0.19 V
peak, and a single tone reaches the limit near -9.6 dBm at `tt` by the
gain of section 4.4, which section 6.4 compares with the runs. The first
TIA's outputs sat at 0.575 V at `ss_hot` with sinks of 0.33 V saturation
voltage, so they had 0.25 V of room below, in one-off operating points of
its schematic.

The current budget of section 2.4 takes the new currents, 1.41 mA at
`tt` and about 1.45 mA at `ff_cold`.

### 6.2 Design change

The Gm stage gains cascodes on both sides (section 3.1). The NMOS cascodes
are nfet_01v8 of L 0.5 um. The PMOS cascodes are pfet_01v8_lvt of L 0.35
um, whose lower threshold lets their gates share the replica's bias at
1.62 V (section 3.2). The CMFB current sources moved under the PMOS
cascodes, and the CMFB sense units from 50 to 100 kohm. Each main device
keeps at least 0.12 V above its saturation voltage at `ss_hot` and the
slow-cold crossing (section 2.5). A PMOS cascode of L 0.5 um read 10 to
40 % more Rout but left Mp1 0.03 V above saturation at `ss_hot`, and of
L 0.7 um it put Mp1 in triode, in one-off operating points.

The OTA's Miller capacitor went from 7.9 to 4.1 pF, which raises its gain
at 70 to 160 kHz by 5.7 dB, with 79 degrees of phase margin in place. The
second stage mirrors the loads at half their density, four times their
current with twice their width per unit current. In the TIA alone this
move lowered IM3 from -90.5 to -102.9 dBc at `tt` at the same currents,
in one-off runs at reltol 1e-6. The CMFB sinks are 5 um by 1 um instead
of four fingers of 1 um by 2 um, so their saturation voltage fell from
0.30 to 0.15 V at `tt`.

The level-shift sinks of section 4.3 give the outputs room to swing. The
outputs sit near 0.77 V at `tt`, 0.85 V at `ss_hot` and 0.69 V at
`ff_cold` with the inputs near 0.5 V. Their 40 uA come from the output
stage's PMOS sources, which grew from 110 to 130 uA a side, while the
mirror fell from 90 to 73 uA. The TIA start-up path of the CMFB sinks
stays, and the level-shift sinks add a second one (section 4.3).

### 6.3 Back-end comparison

`make -C blocks/mixer/study backend` runs the core with its real TIAs and
the same core with ideal TIAs (a VCVS of gain 1e5 with the same Rf, Cf and
10 pF, a study netlist and never a signed-off cell) on the `iip3` bench's
deck at -25 dBm per tone. Each core is read at each corner on the bench's
0.1 ns grid at reltol 1e-4 with its own band of section 5.8, from the
floor study's runs. One TIA alone runs under ideal IF currents whose tones
give the real core's output tone at that corner. Its IIP3 is the core's
tone level less half its IM3 in dBc, on a 10 ns step cap at reltol 1e-5
with its own band. The table gives `iip3_im3_dbm` of the weaker path,
from `python3 backend.py table`.

| Corner | Real core (dBm) | Band | Ideal-TIA core (dBm) | Band | Real less ideal (dB) | Verdict within 2 dB | TIA alone (dBm) | Band |
|---|---|---|---|---|---|---|---|---|
| `tt` | +22.52 | 6.95 | +15.78 | 3.44 | +6.74 | undecided | +29.15 | 0.00 |
| `ss_hot` | +18.70 | 6.49 | +16.86 | 4.86 | +1.84 | undecided | +34.47 | 0.00 |
| `ff_cold` | +14.55 | 4.80 | +13.46 | 10.25 | +1.09 | undecided | +23.41 | 0.00 |

Every comparison is undecided, since each band exceeds the 2 dB
tolerance. The bands come from the grid, not the tolerance. On the 0.1 ns
grid the real core reads 6.5 to 7.0 dB above its own runs on 1/30 and 1/90
ns at `tt` and `ss_hot`, while those two finer grids agree within 0.1 dB
there (+15.96 and +12.24 dBm on 1/90 ns). The ideal-TIA core spreads 3.4
to 10.3 dB. On the 1/90 ns grid alone, one run per core and corner, the
real core reads +15.96, +12.24 and +16.00 dBm and the ideal-TIA core
+15.69, +12.35 and +15.36 dBm, within 0.7 dB of each other at every
corner. That suggests that the back end is out of the way, but it is not a
band. By the issue's own rule of one run three times tighter within 0.5 dB,
1/30 ns against 1/90 ns holds the real core at `tt` and `ss_hot` (0.03 and
0.03 dB) and misses at `ff_cold` (0.72 dB), and holds the ideal-TIA core
at `ss_hot` and `ff_cold` and misses at `tt` (2.98 dB). The pending row
`plan:mixer:study:back_end` gives the gap at each corner.

The TIA alone reads +29.15, +34.47 and +23.41 dBm, 12.4 dB above the first
TIA's +16.8 dBm at `tt`, and its band is under 0.01 dB. Its IM3 fell by
24.8 dB at `tt`, against the 10 to 14 dB that the rise in loop gain
predicts. The rest came from the output stage at half density, which
section 6.2 measured at 12.4 dB on its own.

REDPAL Architecture, section 5.2, judges the back end by the cascade where
that comparison is undecided. The TIA alone must read at least 6 dB above
the Gm stage's own two-tone IIP3 at every corner. `make -C
blocks/mixer/study gm-two-tone`, run with the full auxiliary width at the
three corners on the second core's stage, read +17.67 dBm at `tt`, +13.65
dBm at `ss_hot` and +16.30 dBm at `ff_cold`, the lower of its -25 and -37
dBm levels. The TIA alone reads 11.5, 20.8 and 7.1 dB above those. That
bench runs at ngspice's default tolerance without the kit's ngbehavior
line, and its readings carry no band, so the cascade is not decided under
the band rule either. The pending row `plan:mixer:study:back_end_cascade`
holds these figures.

The first stage read +20.9, +24.6 and +19.9 dBm on the same bench (section
3.5), so the cascodes cost the Gm stage's own reading 3.2 to 11.0 dB. They
moved the main devices' Vds from about 0.8 V to 0.3 to 0.45 V, which moves
their third-order term against the auxiliary devices sized for the first
stage. On the 0.1 ns grid the core reads above
the Gm stage's own bench at every corner, but on the 1/90 ns grid it reads
+15.96, +12.24 and +16.00 dBm against the stage's +17.67, +13.65 and
+16.30 dBm, within 1.7 dB, so the Gm stage now sets the core's IIP3. The
half-width fault read +14.64 dBm at `tt` on 1/90 ns against +15.96 intact,
the first drop that the fault has made in the core. The sizing of the
auxiliary devices on the whole core takes this up next.

### 6.4 Compression and the IM3 slope

The single-tone runs of `make -C blocks/mixer/study compression` drive
the core with one tone at 100.2 MHz, stepped from -31 to -4 dBm, on the
`iip3` bench's gates, 0.1 ns grid and reltol, with 5 us of settling and a
10 us window. The table gives the I path's gain at 200 kHz at each level
and the input level at which the gain falls 1 dB under that of -31 dBm, as
`python3 backend.py table` wrote it. The FM mixer reference gives -19 dBm.

| Corner | -31 dBm | -28 dBm | -25 dBm | -22 dBm | -19 dBm | -16 dBm | -13 dBm | -10 dBm | -7 dBm | -4 dBm | Input P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | 20.11 | 20.11 | 20.11 | 20.11 | 20.11 | 20.11 | 20.11 | 19.90 | 17.29 | 13.87 | -9.1 |
| `ss_hot` | 19.65 | 19.65 | 19.65 | 19.65 | 19.65 | 19.64 | 19.63 | 19.50 | 17.87 | 14.71 | -8.4 |
| `ff_cold` | 20.41 | 20.41 | 20.41 | 20.41 | 20.41 | 20.39 | 20.42 | 19.55 | 16.33 | 12.76 | -9.9 |

The same target runs the two-tone deck at -31 and -19 dBm beside the band
runs at -25 dBm. The table gives the stronger IM3 product over both paths
and the slope of the line through the two ends, in dB of dBc per dB of
input. A third-order product gives 2.

| Corner | IM3 at -31 dBm (dBc) | IM3 at -25 dBm (dBc) | IM3 at -19 dBm (dBc) | Slope (dB per dB) |
|---|---|---|---|---|
| `tt` | -84.7 | -95.0 | -71.1 | 1.13 |
| `ss_hot` | -86.9 | -87.4 | -64.6 | 1.86 |
| `ff_cold` | -93.5 | -79.1 | -59.3 | 2.85 |

No corner falls on a line of slope 2. At -31 dBm the products lie at
-85 to -94 dBc, the 0.1 ns grid's floor of about 5 uV at the output, so the
low end reads the simulator. At -19 dBm they rise 20 to 24 dB above -25
dBm, 3.3 to 4 dB per dB, so terms above the third appear there. Two tones
at -19 dBm swing each output 0.38 V peak, near the current limit of section
6.1, while one tone of the same peak at -13 dBm compresses by 0.02 dB at most. The
IM3 products at -19 dBm are thus the output stage's, beside a single-tone
1 dB compression point 9 to 11 dB higher, at -9.9 to -8.4 dBm. By hand the
current limit of section 6.1 reaches a single tone at -9.6 dBm at `tt` and
-8.5 dBm at `ss_hot`, within 0.5 dB of the runs.

### 6.5 Rows on the schematic and the crossings

The rows that `signoff run signoff/mixer.toml` judges on the schematic
hold at all three corners, and sections 4.4, 5.2 and 5.3 give them. The
least margins are 2.48 dB of gain, 62.9 kHz of bandwidth, 20.75 mV of
start-up error and 4.98 degrees of Q lead. The `iip3_guarded` row reads
+8.20 dBm at worst, at `ss_hot`, where the first core missed it.

`make -C blocks/mixer/study crossings` ran the `conv` bench's deck once at
each crossing of REDPAL Architecture, section 2.1, outside CI, since it is
the core's shortest bench. Besides the slow-cold and fast-hot points at
1.62 V it runs slow devices with low passives at 85 C (`ss_hot_low`) and
fast devices with high passives at -40 C (`ff_cold_high`). The table gives
it as `python3 backend.py table` wrote it.

| Corner | Gain I (dB) | Gain Q (dB) | I/Q imbalance (dB) | Q lead (deg) |
|---|---|---|---|---|
| `ss_cold` | 21.55 | 21.63 | 0.072 | 89.98 |
| `ff_hot` | 18.76 | 18.80 | 0.041 | 89.96 |
| `ss_hot_low` | 18.08 | 18.14 | 0.069 | 89.99 |
| `ff_cold_high` | 23.02 | 23.11 | 0.087 | 89.99 |


Every crossing holds the gain row. Slow devices with low passives hold it
by 0.08 dB, since their Gm and Rf are both at their lowest there, a pair
that no specification corner holds. The pending row
`plan:mixer:run:crossings` keeps the crossings of the extracted netlist
open.

### 6.6 Start-up and its fault

The `startup` bench runs its three cases of section 4.4 at every corner and
reads 4.25 mV at worst, at `ss_hot`. The first TIA's planted fault, a CMFB
on the output PMOS sources, no longer latches, because the level-shift sinks
still pull the outputs down through Rf. A one-off `signoff run` with that
patch alone read 4.32 mV at worst, on an earlier version of the second core's
Gm stage with its TIA. The planted fault `tia_no_startup`
therefore also leaves out the level-shift sinks, so that nothing pulls
outputs stuck at VDD back down. With it the `startup` bench reads 1069 mV
at `ff_cold` against the 25 mV row, 6 of its 18 values outside. A variant
that kept the sinks but biased them from the first-stage loads' gate, which
turns them off with the pair, read 871 mV at worst in a one-off run on the
same earlier Gm stage. The patch keeps the first variant, which names the
two paths that it removes.

## 7. Gm stage at the reference's current

### 7.1 Hand calculations

The reference's Gm stage takes 400 uA, and the second core's took 0.58 mA
at `tt`, with its main devices at gm/Id of 9.7 (NMOS) and 9.8 (PMOS). At a
fixed gm a higher gm/Id takes less current, but the main devices' current
density also sets the sign of their third-order term. The table gives the
stage without auxiliary devices at `tt` for five pairs of densities, from
one-off runs of the fit of section 7.5 outside the Makefile. Each pair
draws the main fingers that give about 400 to 440 uA, except the second
core's.

| NMOS density (uA/um) | PMOS density (uA/um) | Main fingers, NMOS and PMOS | Stage current (uA) | Fit Gm (mS) | a3 (mA/V^3) | Fit IIP3 (dBm) |
|---|---|---|---|---|---|---|
| 22.3 | 5.1 | 10 x 1 um, 7 x 5 um | 573 | 1.77 | -1.059 | 13.5 |
| 25 | 5 | 7 x 1 um, 5 x 5 um | 439 | 1.25 | -0.737 | 13.6 |
| 20 | 4 | 8 x 1 um, 6 x 5 um | 405 | 1.29 | -0.494 | 15.4 |
| 15 | 3 | 12 x 1 um, 8 x 5 um | 434 | 1.52 | -0.011 | 33.4 |
| 10 | 2.5 | 16 x 1 um, 10 x 5 um | 414 | 1.60 | +1.065 | 13.0 |

At 22 to 25 uA/um the term is negative, near 15 uA/um the stage nulls
itself without any auxiliary device, and at 10 uA/um the term is positive.
The auxiliary devices near threshold add a positive term (section 3.3), so
they can cancel only a main term that is negative, and a stage at its own
null would leave them nothing to carry and the half-width fault nothing to
drop. The main devices therefore move to 20 and 4 uA/um, where gm/Id rises
to 10.6 for both at `tt` and a3 stays negative, and the auxiliary devices
carry the null.

The Gm of section 2.1 falls with the current. By hand, half the sum of the
main devices' gm falls from 1.953 to 1.410 mS at `tt`, which costs 2.83 dB
of gain. Rf rises from 7.0 to 9.45 kohm, which gives back 2.61 dB, and Cf
falls from 50.0 to 37.1 pF, so the pole stays at 454 kHz. The level-shift
sinks of section 4.3 fall from 40 to 30 uA so that the outputs stay 0.28 V
above the inputs, and the output stage's PMOS sources from 130 to 120 uA a
side. The Gm stage falls from 0.583 to 0.415 mA at `tt` and each TIA from
0.335 to 0.315 mA, which frees 0.21 mA (section 2.4).

### 7.2 Design change

The table gives what changed from the second core. Section 3.1 gives every
device of the stage as drawn now.

| Part | Second core | Now |
|---|---|---|
| Mn1-2, main NMOS | 10 x 1 um at 22.3 uA/um | 8 x 1 um at 20 uA/um |
| Mp1-2, main PMOS | 7 x 5 um at 5 uA/um | 6 x 5 um at 4 uA/um |
| Mn9-10 and Mp9-10, cascodes | 10 x 3 um and 18 x 5 um | 8 x 3 um and 15 x 5 um |
| main replicas Mnr and Mpr | 25 uA each | 20 uA each, XRCN 21 kohm |
| Mp7-8, CMFB sources | 6 x 5 um, 57 uA | 4 x 5 um, 21 uA |
| Mn3-4 and Mn5-6, NMOS auxiliary and limiters | 8 x 1 um | 16 x 1 um |
| Mng, NMOS gate replica | 4 x 1 um, 1.25 uA/um | 8 x 1 um, 0.625 uA/um |
| Mna and Mnl, NMOS limiter replicas | 8 x 1 um | 16 x 1 um |
| Mp3-4 and Mp5-6, PMOS auxiliary and limiters | 2 x 5 um | 1 x 5 um |
| Rf | 7.0 kohm, 1.41 x 29.2 um | 9.45 kohm, 1.41 x 39.8 um |
| Cf | 50.0 pF, 158 x 158 um | 37.1 pF, 136 x 136 um |
| level-shift sinks | 40 uA, 8 x 1 um at L 3 um | 30 uA, 6 x 1 um at L 3 um |
| output stage PMOS sources | 130 uA a side | 120 uA a side |

The limiter replicas keep twice the gate replica's fingers, so each
auxiliary device still carries half its saturated current (section 3.2).

The table gives the Gm stage's output resistance, the source resistance
that the quads present to a TIA input and the OTA's loop in place, as
section 6.1 measures them, from the source runs of `python3 backend.py
source` and the output-resistance and loop runs of its table command.

| Corner | Rout (kohm) | Rs by hand (kohm) | Rs run (kohm) | Noise gain, Rf / Rs | Loop 70 kHz, hand, run (dB) | Loop 100 kHz, hand, run (dB) | Loop 130 kHz, hand, run (dB) | Loop 160 kHz, hand, run (dB) | Unity (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | 41.6 | 83.2 | 126.8 | 1.07 | 41.2, 39.6 | 38.0, 36.8 | 35.6, 34.5 | 33.7, 32.7 | 5.06 | 81 |
| `ss_hot` | 51.5 | 103.0 | 87.9 | 1.13 | 40.4, 37.3 | 37.1, 34.3 | 34.7, 32.0 | 32.7, 30.1 | 3.98 | 82 |
| `ff_cold` | 30.3 | 60.6 | 59.5 | 1.13 | 42.8, 41.1 | 39.7, 38.7 | 37.3, 36.7 | 35.5, 35.0 | 6.87 | 81 |

The lower current raises Rout from 32.2 to 41.6 kohm at `tt`, and Rf of
9.45 kohm keeps the noise gain near 1.1, so the loop in place reads within
0.4 dB of the second core's at 100 and 160 kHz.
The TIA alone draws 315 uA at `tt`, 304 uA at `ss_hot` and 326 uA at
`ff_cold`, with its outputs at 0.773, 0.846 and 0.692 V and its inputs at
0.495, 0.523 and 0.460 V, from the operating points of `python3 backend.py
table`.

### 7.3 Sizing on the whole core

The table gives `iip3_im3_dbm` of the weaker path on the `iip3` bench's deck,
real quads and TIAs, on its 0.1 ns grid at reltol 1e-4 and -25 dBm per tone,
for each design point at each corner of the study, with the stronger IM3
product in dBc in brackets. `python3 sizing.py table` wrote it from the runs
of `make -C blocks/mixer/study sizing`. A point is named by its NMOS
auxiliary fingers n, NMOS gate replica fingers g and limiter replica ratio
l, then the same for the PMOS side. A ratio of 1 puts the limiter replica at
the gate replica's density, so the auxiliary device runs at its replica's
current with Vds near 0.5 V, and a ratio of 2 runs it at half that current
with Vds of 0.08 to 0.48 V, as the second core did. The drawn point's figures
at `tt`, `ss_hot` and `ff_cold`, and at half width at `ff_cold`, are the own
readings of the band study of section 7.4, which runs the same netlist. Its
row without auxiliary devices takes the first point's runs at `tt` and
`ff_cold`. Without auxiliary devices and limiters the two are the same core
but for the fingers of the gate and limiter replicas, which reach the
signal only through 100 kohm bias resistors. A blank cell was not run.

| Point | State | `tt` | `ss_hot` | `ff_cold` | `ss_cold` | `ff_hot` | Worst |
|---|---|---|---|---|---|---|---|
| n4g4l1_p1g8l2 | full | +16.23 (-82.5) |  |  |  |  |  |
| n6g4l1_p1g8l2 | full | +15.71 (-81.4) |  | +17.17 (-84.3) |  |  |  |
| n8g4l1_p1g8l2 | full | +15.04 (-80.1) |  | +18.37 (-86.7) |  |  |  |
| n8g4l1_p1g8l2 | none | +15.33 (-80.7) |  | +12.78 (-75.6) |  |  |  |
| n16g8l2_p0g8l2 | full | +15.96 (-81.9) |  | +19.51 (-89.0) |  |  |  |
| n12g8l2_p0g8l2 | full | +16.37 (-82.7) |  | +16.96 (-83.9) |  |  |  |
| n12g8l1.5_p0g8l2 | full | +15.84 (-81.7) |  | +18.11 (-86.2) |  |  |  |
| n16g8l2_p1g8l2 | full | +15.82 (-81.6) | +21.53 (-93.1) | +20.86 (-91.7) | +13.27 (-76.5) | +21.57 (-93.1) | +13.27 |
| n16g8l2_p1g8l2 | half |  | +19.33 (-88.7) | +16.06 (-82.1) |  |  |  |
| n16g8l2_p1g8l2 | none | +15.33 (-80.7) | +17.76 (-85.5) | +12.78 (-75.6) |  |  |  |

The drawn point at half width also ran at `tt`, in the band study before
the guarantee moved to `ff_cold`, and read +17.32 dBm with IM3 at -84.6 dBc
(section 7.4). The table command does not read that run, since the band
plan no longer holds it.

The points were chosen from one-off two-tone runs of the Gm stage alone
into ideal switches and TIAs at -25 dBm per tone, outside the Makefile,
which ranked a ratio of 1 best at the hot corners and a ratio of 2 best at
`tt` and the cold corners. On the whole core the 0.1 ns grid reads every
point at `tt` within 1.1 dB of the core without auxiliary devices, +15.0 to
+16.4 dBm against +15.33 dBm. That grid does not resolve `tt`. The drawn
point reads +25.3 and +29.9 dBm there on the 1/30 and 1/90 ns grids, while
the core without auxiliary devices reads +14.7 and +15.2 dBm on the same
grids (section 7.4). So at `tt` the cancellation adds about 15 dB on the
finer grids, and the 0.1 ns grid reads the drawn point at its own floor,
about -82 dBc.

At `ff_cold` the 0.1 ns grid follows the auxiliary width. The core reads
+12.78 dBm without auxiliary devices, +17.17 and +18.37 dBm with 6 and 8
fingers at a ratio of 1, +16.96 and +19.51 dBm with 12 and 16 fingers at a
ratio of 2, and +20.86 dBm at the drawn point, whose one PMOS finger gives
the PMOS input its own cancellation as the specification asks. The drawn
point is 16 NMOS fingers and 1 PMOS finger at a ratio of 2, the best of the
points at `ff_cold`, the corner at which the grid resolves the cancellation.
The drawn point reads +13.27 dBm at `ss_cold`, IM3 at -76.5 dBc, and
+21.57 dBm at `ff_hot` on this grid, so `ss_cold` is its worst corner
there. The runs at the other corners were cut to leave the machine
to the band runs of section 7.4, so the first rounds' points have no
`ss_hot`, `ss_cold` or `ff_hot` runs, and the drawn point has no half-width
or no-auxiliary run at `ss_cold` and `ff_hot`.

The null does not track every corner. At `ss_hot` the 0.1 ns grid reads
the drawn point at +21.53 dBm, half width at +19.33 dBm and no auxiliary
devices at +17.76 dBm, but the 1/30 and 1/90 ns grids read the drawn point
at +15.2 dBm there, so that grid reads `ss_hot` 6.3 dB high. On the finer
grids the drawn point reads +29.9 dBm at `tt`, +23.9 dBm at `ff_cold` and
+15.3 dBm at `ss_hot`, the worst of the three, on the weaker path of the
1/90 ns grid. `ss_cold` and `ff_hot` have no runs on the finer grids. The fit of section 7.5 shows the
same, a null at `tt` and `ff_cold` and most of the main term left at the hot
corners, where the limiters hold the NMOS auxiliary Vds at 0.10 to 0.14 V.

### 7.4 Bands of the points that the choice rests on

The table gives the five readings of section 5.8 for each point that the
choice rests on, at `tt` and at `ff_cold`, the corner of the guarantee
(section 7.7), on the I path, with the stronger IM3 product of the own
reading in dBc. The drawn point and its half width at `ff_cold` are the band
table's cores of section 5.8. The core without auxiliary devices at `tt`
ran the same five cases through the run function of `sizing.py`, from a
one-off script outside the Makefile. A blank cell was not run.

| Point | Corner | own | step/3 | step/9 | reltol/3 | reltol/9 | Band (dB) | IM3 own (dBc) |
|---|---|---|---|---|---|---|---|---|
| drawn | `tt` | +15.82 | +25.79 | +30.23 | +15.84 | +17.05 | 14.41 | -81.6 |
| half width | `tt` | +17.32 | | | | | | -84.6 |
| none | `tt` | +15.33 | +14.79 | +15.26 | +15.41 | +17.75 | 2.96 | -80.7 |
| drawn | `ff_cold` | +20.86 | +22.75 | +23.91 | +20.39 | +20.08 | 3.83 | -91.7 |
| half width | `ff_cold` | +16.07 | +17.69 | +17.23 | +15.99 | +15.93 | 1.77 | -82.1 |
| none | `ff_cold` | +12.78 | | | | | | -75.6 |

The core without auxiliary devices is converged at `tt`. Its 1/30 and 1/90
ns runs read within 0.6 dB of its own, and its band of 3.0 dB comes from the
run at reltol 1.1e-5. The drawn point is not, since its finer grids read it
10 and 14 dB above the bench's grid. So at `tt` the bench's grid reads the
drawn point at about -82 dBc, 1 dB under the core without auxiliary devices,
and neither half width nor none lies above that floor there.

At `ff_cold` the drawn point's band is 3.8 dB and its finer grids read it
higher. Half width reads 4.8 dB under it on the bench's grid and 6.7 dB
under it on the 1/90 ns grid, with a band of 1.8 dB and its IM3 at -82 dBc,
10 dB above the drawn point's. The core without auxiliary devices reads
+12.78 dBm there, IM3 at -76 dBc. The half-width core at `tt` and the core
without auxiliary devices at `ff_cold` were not run on the finer settings,
since the machine's time went to the band runs of the three specification
corners and of the fault. The band study ran 25 cases of these cores for
about 56,300 CPU s, with up to seventeen runs on eight cores.

### 7.5 Fit, its bias condition and the two-tone

The table gives the DC fit of the stage as drawn now with full, half and
no auxiliary width at each corner, from `make -C blocks/mixer/study
gm-fit`. The fit and every other run of the Gm stage study now set the
kit's ngbehavior=hsa, as `signoff` does. The current includes the stage's
bias and the 10 uA reference.

| Auxiliary | Corner | Current (uA) | NMOS side less PMOS side (uA) | Gm (mS) | a3 (mA/V^3) | Fit IIP3 (dBm) | Two-tone from the fit at -25 dBm (dBm) |
|---|---|---|---|---|---|---|---|
| full | `tt` | 415 | 4.5 | 1.337 | +0.010 | 32.5 | 31.1 |
| full | `ss_hot` | 400 | 3.6 | 1.164 | -0.340 | 16.6 | 16.5 |
| full | `ff_cold` | 428 | 5.9 | 1.563 | -0.001 | 42.1 | 33.5 |
| full | `ss_cold` | 366 | 3.8 | 1.464 | -0.207 | 19.7 | 20.0 |
| full | `ff_hot` | 417 | 4.4 | 1.208 | -0.278 | 17.6 | 17.7 |
| half | `tt` | 410 | 4.5 | 1.312 | -0.231 | 18.8 | 18.9 |
| half | `ss_hot` | 394 | 3.6 | 1.140 | -0.350 | 16.4 | 16.4 |
| half | `ff_cold` | 422 | 5.9 | 1.533 | -0.432 | 16.8 | 16.8 |
| half | `ss_cold` | 361 | 3.8 | 1.433 | -0.571 | 15.2 | 15.3 |
| half | `ff_hot` | 413 | 4.4 | 1.193 | -0.394 | 16.1 | 16.1 |
| none | `tt` | 405 | 4.5 | 1.285 | -0.494 | 15.4 | 15.4 |
| none | `ss_hot` | 390 | 3.5 | 1.120 | -0.500 | 14.8 | 14.7 |
| none | `ff_cold` | 418 | 5.9 | 1.504 | -0.738 | 14.3 | 14.4 |
| none | `ss_cold` | 358 | 3.8 | 1.413 | -0.839 | 13.5 | 13.6 |
| none | `ff_hot` | 406 | 4.4 | 1.165 | -0.563 | 14.4 | 14.4 |

The fit places the null at `tt` and `ff_cold`, where a3 lies within 0.01
mA/V^3 of zero. At `ss_hot`, `ss_cold` and `ff_hot` the auxiliary devices
supply 0.16, 0.63 and 0.29 mA/V^3 against main terms of 0.50, 0.84 and 0.56
mA/V^3, so the fit rises by 1.9, 6.2 and 3.2 dB over the stage without
them. The hot corners keep most of the main term because the auxiliary
devices' Vds falls to 0.10 and 0.14 V there (section 7.6), where the map of
section 3.3 gives them less of their positive term.

The fit sits at the stage's own bias when the 0 V source between the
outputs carries at most 1 % of the NMOS branch current at zero input, with
the CMFB closed (DR-28, DR-41). `study.py fit` checks that for every state
and corner with `gm_fit.check_bias` and fails after its table where one
misses. The NMOS and PMOS sides are not compared, since they differ by the
CMFB sense current, 3.5 to 5.9 uA a side. Every fit of the table passes,
and the source carries under 1e-15 A, because the netlist is symmetric and
no mismatch is simulated. `tests/test_gm_study.py` holds the check's cases
just under and just past 1 % in both senses, a branch that counts its
auxiliary device, and a missing, zero or unreadable current.

The table compares the fit's two-tone at -25 dBm with the whole core's
`iip3_im3_dbm` on the 1/90 ns grid, the finest reading of section 7.4, and
with the Gm stage's own two-tone into ideal switches and TIAs from `make -C
blocks/mixer/study gm-two-tone`, the lower of its -25 and -37 dBm levels.
A blank cell was not run.

| Auxiliary | Corner | Fit at -25 dBm (dBm) | Core, 1/90 ns (dBm) | Fit less core (dB) | Gm stage two-tone (dBm) |
|---|---|---|---|---|---|
| full | `tt` | 31.1 | 30.2 | +0.9 | 18.3 |
| half | `tt` | 18.9 | | | 23.3 |
| none | `tt` | 15.4 | 15.3 | +0.1 | 16.4 |
| full | `ff_cold` | 33.5 | 23.9 | +9.6 | 18.1 |
| half | `ff_cold` | 16.8 | 17.2 | -0.4 | 19.3 |
| none | `ff_cold` | 14.4 | | | 15.4 |

On the whole core the fit agrees within 1 dB in four of the five cases
run, and misses by 9.6 dB at full width at `ff_cold`, where the fit's null
magnifies any difference. The Gm stage's own two-tone bench disagrees with
both by up to 12 dB and rises at half width at both corners, so its ideal
switches and TIAs do not load the stage as the core does. The first
stage's fit and two-tone differed by 1.5 to 14.3 dB at `tt` (section 3.6).

### 7.6 Where the auxiliary devices work

The table gives each auxiliary device's operating point at each corner,
from `make -C blocks/mixer/study region`. The saturation voltage is the
one that the kit's model reports, and a device is in triode where its Vds
lies below it. Vgs and Vds are magnitudes, Vsg and Vsd for Mp3. Mn4 and Mp4
mirror Mn3 and Mp3.

| Corner | Device | Vgs (V) | Vds (V) | Saturation voltage (V) | Current (uA) | Region |
|---|---|---|---|---|---|---|
| `tt` | Mn3 | 0.636 | 0.160 | 0.047 | 5.05 | saturation |
| `tt` | Mp3 | 0.646 | 0.259 | 0.053 | 0.63 | saturation |
| `ss_hot` | Mn3 | 0.629 | 0.099 | 0.057 | 4.99 | saturation |
| `ss_hot` | Mp3 | 0.574 | 0.080 | 0.065 | 0.66 | saturation |
| `ff_cold` | Mn3 | 0.649 | 0.222 | 0.035 | 5.09 | saturation |
| `ff_cold` | Mp3 | 0.731 | 0.482 | 0.040 | 0.55 | saturation |
| `ss_cold` | Mn3 | 0.722 | 0.193 | 0.036 | 4.28 | saturation |
| `ss_cold` | Mp3 | 0.867 | 0.370 | 0.043 | 0.55 | saturation |
| `ff_hot` | Mn3 | 0.564 | 0.143 | 0.055 | 5.14 | saturation |
| `ff_hot` | Mp3 | 0.430 | 0.164 | 0.062 | 0.69 | saturation |

Neither auxiliary device is in triode at any corner. Near threshold the
model's saturation voltage is only 35 to 65 mV, a few thermal voltages,
while the limiters hold Vds at 0.08 to 0.48 V. So the devices work near
threshold in saturation, with the limiters keeping Vds low but above
saturation, as REDPAL Architecture, section 5.2, words it. The reference's
deep triode is not used, for the reason of section 3.3. Mn3 carries 4.3 to
5.1 uA a side and Mp3 0.55 to 0.69 uA, half the current that the gate
replica's density would give without the limiter.

### 7.7 Guarantee and the half-width fault

The guarantee is stated at `ff_cold`, the row `iip3_guarantee_ff_cold`. At
`tt` the bench's grid reads the drawn point at its floor (section 7.4), so
the guaranteed figure there would be the grid's and not the circuit's, and
the half-width fault reads above the intact core there. At `ff_cold` the
bench's reading follows the auxiliary width, its band is the smallest of the
three corners, and the fit places the null there as at `tt` (section 7.5).

The converged figure at `ff_cold` is the bench's reading less its band,
+20.86 less 3.85 dB, +17.01 dBm on the weaker path. Extraction is allowed
2 dB. It adds capacitance at the Gm outputs and the switch nodes, which the
160 ps gaps leave open, and the first core moved 2.2 dB between gaps of 20
and 160 ps by that mechanism (DR-35). That gives +15.0 dBm. The row must also
sit twice the larger band of the intact and faulted cores under the intact
reading (DR-46), +20.86 less 7.70 dB, +13.16 dBm, which is the lower. The row
therefore guarantees +13 dBm on `iip3_im3_dbm` less its band at `ff_cold`.
The intact core clears it with +17.01 dBm.

The fault `aux_half_width` halves every finger of Mn3-4 and Mp3-4 and reruns
that row at `ff_cold`. The table gives the two attempts that were run, each
on the bench's 0.1 ns grid with the faulted core's own reading.

| Attempt | Guarantee corner | Intact (dBm) | Band | Half width (dBm) | Band | Drop (dB) | Twice the larger band (dB) | Half width less its band (dBm) | Row (dBm) | Caught |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | `tt` | +15.82 | 14.41 | +17.32 | not run | -1.50 | 28.8 or more | | +3 | no |
| 2 | `ff_cold` | +20.86 | 3.85 | +16.06 | 1.74 | +4.80 | 7.70 | +14.32 | +13 | no |

The first attempt kept the guarantee at `tt`, where the half-width core reads
1.5 dB above the intact one on the bench's grid. The second moved it to
`ff_cold`, where the fault drops the reading by 4.8 dB, and by 6.7 dB on the
1/90 ns grid. The drop lies under twice the larger band, so the row sits
under the faulted core and the fault is not caught. A third attempt, with
another cancellation design, was not run. The Gm stage's own two-tone, into
ideal switches and TIAs with the kit's ngbehavior line, reads +18.06 dBm at
full width, +19.26 dBm at half width and +15.39 dBm without auxiliary devices
at `ff_cold`, and +18.27, +23.33 and +16.45 dBm at `tt`, the lower of its
two levels. It does not drop at half width at either corner, so by DR-46 a
catch would not count on the stage's own bench either. The whole core drops
at `ff_cold` where the stage alone rises, which the study has not explained.
The pending row `mixer:faults:aux_half_width` gives the second attempt.

### 7.8 Cost levers, budget and crossings

The table gives `conv` and `bw` at each corner without and with bypass=1 on
the core as drawn now, from `make -C blocks/mixer/study levers`, which runs
each bench's own deck with one line changed. CPU times are those of one
ngspice run with one thread, beside up to sixteen other runs on eight
cores.

| Bench | Corner | Without bypass | With bypass | Change | CPU s without, with |
|---|---|---|---|---|---|
| `conv` gain I, Q (dB) | `tt` | 20.6057, 20.6739 | 20.6037, 20.6730 | -0.0020 dB | 154, 110 |
| `conv` gain I, Q (dB) | `ss_hot` | 20.4668, 20.5349 | 20.4702, 20.5378 | +0.0034 dB | 161, 124 |
| `conv` gain I, Q (dB) | `ff_cold` | 20.6270, 20.6953 | 20.6167, 20.6858 | -0.0103 dB | 153, 125 |
| `bw` I, Q (kHz) | `tt` | 470.597, 470.570 | 470.736, 471.168 | +0.13 % | 285, 233 |
| `bw` I, Q (kHz) | `ss_hot` | 363.398, 363.413 | 363.723, 363.750 | +0.09 % | 291, 236 |
| `bw` I, Q (kHz) | `ff_cold` | 629.586, 629.584 | 629.090, 630.338 | +0.12 % | 269, 222 |

Bypass moves the gain by 0.010 dB and the bandwidth by 0.13 % at most and
saves 17 to 29 % of the time, inside the rule of section 5.6, so `conv` and
`bw` keep it. The change column gives the larger move of the two paths.
The gate sources without breakpoints were not checked again on the core as
drawn now. Their check against the pulse gates at reltol 3e-6 takes three
runs of 2,500 to 3,100 CPU s, which did not fit beside the band runs of
section 7.4, so the pending row `plan:mixer:bench:iip3_gates` keeps the
second core's figures and says so.

The current budget of section 2.4 gives 1.21 mA at `tt` and about 1.25 mA at
`ff_cold`, 0.25 mA under the 1.5 mA row.

`make -C blocks/mixer/study crossings` ran `conv` once at each crossing,
outside CI. The table gives it.

| Corner | Gain I (dB) | Gain Q (dB) | I/Q imbalance (dB) | Q lead (deg) |
|---|---|---|---|---|
| `ss_cold` | 21.47 | 21.54 | 0.070 | 89.99 |
| `ff_hot` | 18.65 | 18.72 | 0.063 | 89.98 |
| `ss_hot_low` | 18.09 | 18.16 | 0.071 | 90.01 |
| `ff_cold_high` | 22.97 | 23.04 | 0.070 | 89.99 |

Every crossing holds the gain row, slow devices with low passives by 0.09
dB, as on the second core (section 6.5).
