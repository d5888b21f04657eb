# FM I/Q Passive Mixer Design Note

## 1. Scope

This note gives the hand calculations of the mixer, the schematic-level
study of its Gm stage and the core's gain, start-up, bandwidth and IIP3 on
the schematic. Every simulated figure stands beside its hand value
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

The table gives the gain at each corner for Rf = 7.0 kohm with the Gm that
the fit of section 3.5 measured (`make -C blocks/mixer/study gm-fit`). Rf
follows the kit's res_high_po corner (325 ohm per square nominal, 370 high,
277 low) and its temperature coefficient of 0.514e-3 per C.

| Corner | Gm (mS) | Rf (kohm) | Av (dB) |
|---|---|---|---|
| `tt` | 2.137 | 7.00 | 22.6 |
| `ss_hot` | 1.782 | 8.24 | 22.4 |
| `ff_cold` | 2.717 | 5.80 | 23.0 |
| `ss_cold` | 2.076 | 7.74 | 23.2 |
| `ff_hot` | 2.033 | 6.17 | 21.1 |

Every corner holds 3 dB or more above the 18 dB row before switch and TIA
losses. The crossing of slow devices with low passives, not yet simulated,
would take the `ss_hot` Gm with the `ff_hot` Rf and read 19.9 dB.

### 2.2 TIA pole

The IF bandwidth is set by the TIA pole 1/(2 pi Rf Cf). The row asks for
300 kHz against the maximum in-band gain (DR-6). At `ss_hot` Rf rises by 17.5
% and the MIM capacitance by 11.5 %, which moves the pole down by a factor of
1.31, so the nominal pole must sit at 393 kHz or more. With 15 % kept for the
switches and the OTA, the nominal pole is 450 kHz and Cf = 1/(2 pi x 7.0 kohm
x 450 kHz) = 50.5 pF, about 25,000 um2 of cap_mim_m3_1 per capacitor and four
capacitors in all. At `ff_cold` the same pole moves up to 615 kHz.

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

### 2.4 Current budget

The table gives the budget against the 1.5 mA row. The LO load follows C V f
with the quad gate load of DR-15. A 20 um switch at L 0.15 um has 25.0 fF of
channel (Cox 8.32 fF/um2) and 9.8 fF of overlap, so each phase drives two
gates and about 24 fF of route, 94 fF in all, at 100 MHz from 1.8 V.

| Part | Current (mA) | Source |
|---|---|---|
| Gm stage with its bias and CMFB | 0.64 | fit run at `tt`, section 3.5 |
| two TIAs | 0.62 | 0.31 mA each at `tt` (section 4.3) |
| LO quad gates | 0.07 | 4 x 94 fF x 1.8 V x 100 MHz |
| LO buffers and divide-by-4 | 0.05 | buffers a third of the gate load, counter at 400 MHz |
| bias distribution from `iref` | 0.04 | mirrors to the Gm stage and TIAs |
| total | 1.42 | against 1.5 mA |

At `ff_cold` the Gm stage draws 0.70 mA and each TIA 0.32 mA, which takes the
total to about 1.50 mA with the LO and bias as at `tt`, with nothing left.
The first budget gave each TIA the reference's 0.18 mA, but an OTA that drives
7 kohm of Rf with enough loop gain at 100 kHz needed 110 uA a side in its
second stage. The levers are the Gm stage's own bias, about 0.15 mA of its 0.64,
and the TIA's second stage, and the pending row `plan:mixer:run:current_budget`
holds them. The DCOC DACs are a block of their own and are not in this sum.

### 2.5 Headroom of every stack (DR-9)

The NMOS and PMOS inputs are biased apart through their input capacitors, so
no stack holds both gate-source drops. The table gives each stack at `ss_hot`
and at the slow-cold crossing from the supply down. A saturated device needs
its saturation voltage, a diode its own drop and an auxiliary device its own
small drop. The spare is the supply less these needs, and the margin is the
least drain-source voltage above saturation in the stack. The figures come
from the operating point of the Gm stage (`make -C blocks/mixer/study
headroom`).

| Corner | Stack | Devices | Drops (V) | Needed (V) | Spare (V) | Least margin (V) |
|---|---|---|---|---|---|---|
| `ss_hot` | main | Mp1, Mn1 | 0.806 + 0.809 | 0.329 | 1.291 | 0.622 (Mp1) |
| `ss_hot` | NMOS auxiliary | Mn5, Mn3 | 0.715 + 0.097 | 0.154 | 1.466 | 0.658 (Mn5) |
| `ss_hot` | PMOS auxiliary | Mp3, Mp5 | 0.080 + 0.728 | 0.144 | 1.476 | 0.664 (Mp5) |
| `ss_hot` | CMFB source | Mp7 | 0.807 | 0.123 | 1.497 | 0.684 (Mp7) |
| `ss_hot` | CMFB amplifier | Mc3, Mc1, Mb3 | 0.722 + 0.462 + 0.434 | 1.066 | 0.554 | 0.211 (Mb3) |
| `ss_hot` | NMOS bias | Mq1, Mnr | 0.731 + 0.885 | 1.006 | 0.614 | 0.610 (Mq1) |
| `ss_hot` | PMOS bias | Mpr, Mb5 | 0.807 + 0.810 | 1.030 | 0.590 | 0.587 (Mb5) |
| `ss_cold` | main | Mp1, Mn1 | 0.811 + 0.804 | 0.219 | 1.401 | 0.685 (Mp1) |
| `ss_cold` | NMOS auxiliary | Mn5, Mn3 | 0.615 + 0.192 | 0.229 | 1.391 | 0.578 (Mn5) |
| `ss_cold` | PMOS auxiliary | Mp3, Mp5 | 0.372 + 0.441 | 0.416 | 1.204 | 0.397 (Mp5) |
| `ss_cold` | CMFB source | Mp7 | 0.812 | 0.097 | 1.523 | 0.715 (Mp7) |
| `ss_cold` | CMFB amplifier | Mc3, Mc1, Mb3 | 0.967 + 0.275 + 0.376 | 1.207 | 0.413 | 0.195 (Mc1) |
| `ss_cold` | NMOS bias | Mq1, Mnr | 0.695 + 0.922 | 1.014 | 0.606 | 0.602 (Mq1) |
| `ss_cold` | PMOS bias | Mpr, Mb5 | 1.029 + 0.588 | 1.188 | 0.432 | 0.429 (Mb5) |

Every stack keeps at least 0.41 V to spare at the slow-cold crossing. The
tightest is the CMFB amplifier, whose input sees (Vout + VDD)/2 rather than
Vout for that reason (section 3.2). A shared input DC would have put the two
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
| Mn1-2 | main NMOS, saturation | 1 x 10, 0.15 | 250 uA from replica Mnr |
| Mp1-2 | main PMOS, saturation | 5 x 7, 0.15 | 175 uA from replica Mpr |
| Mn3-4 | auxiliary NMOS, near threshold | 1 x 8, 0.15 | gate from replica Mng at 1.25 uA/um |
| Mp3-4 | auxiliary PMOS, near threshold | 5 x 2, 0.15 | gate from replica Mpg at 0.25 uA/um |
| Mn5-6 | NMOS limiters of the auxiliary Vds | 1 x 8, 0.15 | gate from replica stack Mna, Mnl |
| Mp5-6 | PMOS limiters of the auxiliary Vds | 5 x 2, 0.15 | gate from replica stack Mpa, Mpl |
| Mp7-8 | CMFB current sources | 5 x 6, 0.15 | 55 uA, gate from the CMFB amplifier |

Every gate is AC coupled from its input through 2 pF of cap_mim_m3_1 (31.5 x
31.5 um) and biased through 100 kohm of res_high_po (0.35 x 99 um), so each
gate network has the same 200 ns time constant and the same phase at 100 MHz.
No ideal element and no `m=` on a subcircuit of the project's own is in the
stage. The sixteen resistors and sixteen capacitors are the area that the
layout must plan for.

### 3.2 Bias and CMFB

All bias comes from `iref` through NMOS mirror fingers of W 1 um, L 1 um and
PMOS mirror fingers of W 5 um, L 0.35 um, 5 uA each. The main NMOS current is
ten times that of its one-finger replica, and the main PMOS current seven
times its own. The replicas of the auxiliary branches are one gate replica and
one limiter replica per side. The limiter replica runs at half the gate
replica's density, so the auxiliary device carries half its saturated current
and its Vds stays low while the limiter keeps it there.

The CMFB amplifier is a five-transistor stage whose output drives the gates
of Mp7-8 only. A first version drove the PMOS input gates instead, and the
DC fit then took the amplifier's correction of even-order current as a
third-order term of the signal devices, so it was dropped. The sense network
is eight equal res_high_po units of 50 kohm. Two sense the outputs, two pull
the sense node to VDD, so the amplifier sees (Vout + VDD)/2, and four divide
VDD to 0.75 VDD as the reference. This keeps the NMOS input pair's tail in
saturation at 1.62 V. Mp7-8 run at the density of the amplifier's diode load,
so the output sits at VDD/2 without systematic offset. A 10 uA step of common
mode current at each output moved the output by 2.5 mV at `tt` and settled
within 100 ns, a one-off transient run that is not part of the study's
Makefile.

### 3.3 Where the auxiliary devices work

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

The Gm stage leaves about 16 dB above the +3 dBm row at its worst corner, so
the switches and TIA may take most of it. Rf of 7.0 kohm gives 22.6 dB by the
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

The core's benches drive the quad gates with trapezoidal pulses. Until the LO
generator is built, the envelope below is provisional. Its values round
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
`blocks/mixer/schematic/tia.spice` and `ota.spice`. Rf is 7.0 kohm of
res_high_po (1.41 um wide, 29.2 um long), Cf 50 pF of cap_mim_m3_1, and a
10 pF capacitor between the TIA inputs filters the LO harmonics. The OTA has
a low-threshold PMOS input pair (pfet_01v8_lvt, L 1 um), because the input
common mode sits near 0.5 V and a pfet_01v8 of L 1 um needs about 1.26 V of
Vsg at the slow-cold crossing, which a 1.62 V supply cannot hold. The
first-stage loads are NMOS of L 1 um whose common mode two 100 kohm resistors
hold, and the second stage mirrors them at five times their current. The
table gives its currents and its loop at `tt`, from one-off operating point
and AC runs outside the Makefile.

| Part | Value |
|---|---|
| first stage | 40 uA tail, 20 uA a side |
| second stage | 110 uA a side from the PMOS sources, about 90 uA in the mirror and 25 uA in the CMFB sink |
| CMFB amplifier and references | 10 uA each |
| total, each TIA | 308 uA at `tt`, 320 uA at `ff_cold` |
| open-loop gain | 48 dB at 1 kHz, 33 dB at 100 kHz, unity near 4.8 MHz |

The output common mode is held at 10 uA times 50 kohm, 0.52 V at `tt`, by a
PMOS-input CMFB amplifier that drives NMOS sinks at the outputs. Those sinks
are the start-up path (DR-20). With the outputs at VDD, Rf pulls the inputs to
VDD and the PMOS pair turns off, but the CMFB amplifier then sees a high
common mode and turns the sinks fully on, which pulls the outputs and, through
Rf, the inputs back down until the pair conducts. A CMFB on the output PMOS
sources instead can only lower the pull-up, and that version stayed latched
at the slow-cold crossing for 20 us in a one-off run. The planted fault
`tia_no_startup` is that version, and the `startup` bench catches it (section
4.5).

### 4.4 Results on the schematic

The table gives the rows that `signoff run signoff/mixer.toml` judged on the
schematic of `mixer_core`, with the worst value over the paths and cases and
its margin to the limit.

| Row | Limit | `tt` | `ss_hot` | `ff_cold` | Margin |
|---|---|---|---|---|---|
| gain, I and Q (dB) | at least 18 | 21.47, 21.54 | 20.85, 20.92 | 22.18, 22.25 | 2.85 dB |
| iq_imbalance, stretch (dB) | at most 0.2 | 0.067 | 0.068 | 0.067 | 0.132 dB |
| iq_order (deg) | 85 to 95 | 89.98 | 89.98 | 89.98 | 4.98 deg |
| startup, worst case (mV) | at most 25 | 3.93 | 4.16 | 3.33 | 20.8 mV |

The imbalance comes from the 25 ps on-time difference alone, since no mismatch
is simulated, and sin(pi D) predicts 0.069 dB for duties of 24.675 and 24.925
%. The three start-up cases settle to the same steady state within 1000 LO
periods, so each path reads one value three times.

The hand formula of section 2.1 gives 22.6 dB at `tt` for the fitted Gm of
2.137 mS and Rf of 7.0 kohm, and the schematic reads 21.47 dB on the I path,
1.1 dB lower. The duty of 24.68 % instead of 25 % takes 0.07 dB of it, and the
rest goes to the switches, Cc, the OTA's finite gain and the CMFB sense
resistors. The comparison holds the gain within 2 dB of the hand value, which
catches a factor of 2 in current or voltage gain (6 dB).

### 4.5 Cost

`mixer_core` at schematic level with pulse LO costs about 8 CPU s per
simulated us with a 0.1 ns step cap (`conv` as first written, 120 s for 15 us
at `tt`), 5.8 CPU s per us with a 0.3 ns cap (`conv` now, 263 s for 15 us at
each of the three corners) and 4.8 CPU s per us with a 0.5 ns cap (`startup`,
144 s for 30 us at `ss_hot`), all with one thread. The 0.3 ns cap moved the
gain by 0.02 dB against the 0.1 ns cap. The planted fault reran `startup` at all three corners
and read 1288 mV at `ff_cold`, against the 25 mV row. `signoff/budget.md`
counts every CI run.

## 5. IIP3 and bandwidth of the core

### 5.1 Benches

The `iip3` bench drives `mixer_core` with tones at 100.1 and 100.13 MHz, LO
100 MHz, and the quad gates at the envelope's largest gap of 160 ps and
longest edge of 160 ps. Each level settles for 500 LO periods and then runs
exactly 100 us, on which 70, 100, 130 and 160 kHz fall on bins, with the step
capped at 0.3 ns (DR-7). The first level is -25 dBm per tone at every corner.
The second level, -37 dBm (DR-21, DR-26), runs in CI at `tt` only, which the
deck tells apart by its 1.8 V supply, because the counted budget cannot hold
it at three corners (section 5.5). `iip3_post.py` prints the lower figure of
the levels that ran, from the stronger IM3 side of each path (DR-5).

The `bw` bench drives fourteen tones at 50 to 1000 kHz offsets, -48 dBm each,
in one 20 us window after 5 us of settling, with the quad gates at the
envelope's smallest gap of 20 ps and longest edge. `bw_post.py` finds the
-3 dB point against the largest tone gain, which is the 50 kHz tone's (DR-6).

### 5.2 Bandwidth

The table gives the bandwidth that `signoff sim signoff/mixer.toml bw
--schematic` read on the schematic of `mixer_core`, beside the pole
1/(2 pi Rf Cf) of section 2.2 at each corner's Rf and Cf.

| Corner | Hand pole (kHz) | I (kHz) | Q (kHz) | Read over hand |
|---|---|---|---|---|
| `tt` | 455 | 408.1 | 408.1 | 0.90 |
| `ss_hot` | 347 | 328.3 | 328.4 | 0.95 |
| `ff_cold` | 615 | 517.4 | 517.5 | 0.84 |

The row asks for 300 kHz, so the margin is 28.3 kHz at `ss_hot`. The core
reads 5 to 16 % below the Rf Cf pole. The input network of the TIA and the
OTA's finite gain-bandwidth lower it, but no run has separated the two. The
0.3 ns step cap read 328.23 kHz at `ss_hot` against 328.36 kHz at 0.1 ns, in
a one-off run of the bench's own folder.

### 5.3 IIP3

The table gives the IIP3 of each path at each level. The -25 dBm level at
every corner and the -37 dBm level at `tt` come from `signoff sim
signoff/mixer.toml iip3 --schematic`. The -37 dBm level at `ss_hot` and
`ff_cold` comes from that run's own folders, run once more with ngspice with
the first level taken out and the supply test set true, which is how it is
run outside CI.

| Corner | -25 dBm, I and Q (dBm) | -37 dBm, I and Q (dBm) | Printed in CI (dBm) |
|---|---|---|---|
| `tt` | 10.22, 10.01 | 6.57, 5.45 | 5.45 |
| `ss_hot` | 12.32, 12.31 | 2.91, 3.05 | 12.31 |
| `ff_cold` | 10.96, 11.08 | 7.12, 5.87 | 10.96 |

The -25 dBm level reads the circuit. At `tt` the Q path read +10.0 dBm with the
default tolerance, +10.75 dBm with reltol of 1e-4 and +11.4 dBm on a fixed
0.3 ns grid, so the three ways agree within 1.4 dB. The
Gm stage alone read +20.9 dBm at `tt` in its two-tone study (section 3.5), so
the quads and TIAs take about 10 dB of it. The row of +3 dBm is met at this
level with 7.0 dB to spare at the worst corner.

The -37 dBm level reads the simulator. A third-order product extrapolated
from the -25 dBm level would sit near -94 dBc at `tt` and -99 dBc at
`ss_hot`, and what the level reads lies 9 to 19 dB above that (section 5.4).
Its figures are therefore lower bounds of the circuit's IIP3. The one at
`ss_hot`, outside CI, falls under the row on the I path with the bench's
tolerance and meets it with a tighter one (section 5.4). That case is listed
in `signoff/pending` with its figures.

### 5.4 The simulator's false IM3

Runs outside the Makefile tried the -37 dBm level at `tt` in several ways,
each on a copy of the bench's own run folder with one setting changed. Most
copies also filtered the outputs at 5 MHz ahead of sampling, which read the
same -71.0 dBc as the bench without filters. The table gives the stronger IM3
side of the Q path and its IIP3 from `iip3_post.py`.

| Attempt | Setting | IM3 (dBc) | IIP3 (dBm) |
|---|---|---|---|
| 1 | default tolerance, 0.3 ns cap | -71.0 | -1.5 |
| 2 | default tolerance, 0.1 ns cap | -77.2 | +1.6 |
| 3 | Gear integration, 0.3 ns cap | -69.2 | -2.4 |
| 4 | fixed grid (trtol 1000) at 0.3 and 0.1 ns | -77.8 | +1.9 |
| 5 | reltol 1e-4, 0.3 ns cap | -84.7 | +5.3 |
| 6 | reltol 1e-4 with abstol 1e-14, vntol 1e-8, chgtol 1e-17 | -84.6 | +5.3 |
| 7 | reltol 1e-4 set after reset, 5 us settling, as the bench runs it | -85.0 | +5.5 |

A product of the circuit would keep its level when the step or the tolerance
changes, and fall by 24 dB from -25 to -37 dBm. These do neither. IM3 stays
at -71 dBc at both levels with the default tolerance, and moves with the step
and the tolerance. On a fixed grid it stays at -78 dBc from 0.3 to 0.1 ns,
since there the LO edges are resolved by ngspice's steps after each
breakpoint and not by the cap. A shorter run, with tones at 100.2 and 100.3
MHz and a 10 us window so that a fine grid fits, read the 100 kHz IM3 of the
I path at -77.6 dBc on fixed grids of 0.3 and 0.05 ns, -82.9 dBc at 0.025
ns, and -81.9 dBc with reltol 1e-4 and the 0.3 ns cap, so it keeps falling as
the edges are resolved. The bench takes setting 7, whose false products sit
near -85 dBc at `tt` and cap the level near +5.5 dBm.

At `ss_hot` the same setting read +2.91 and +3.05 dBm at -37 dBm, outside
CI. Two more runs there, on the same folder, read +6.46 and +6.07 dBm with
reltol of 3e-5 and +5.98 and +5.90 dBm with 1e-5, at 1130 and 1505 CPU s
against 783 s. The reading rose by 3.4 dB and then stayed near -86 dBc, so
the first one was the tolerance's and not the circuit's. The CI budget of
section 5.5 cannot hold reltol of 3e-5 at `tt`, which would add about 13 CPU
minutes with the fault's rerun, so the bench keeps 1e-4 and the runs outside
CI take 3e-5.

### 5.5 Half-width fault and cost

The planted fault `aux_half_width` halves the width of every finger of Mn3-4
and Mp3-4 and reruns the `iip3_guarantee_tt` row at `tt`. In a one-off run of
the bench on a patched copy of the project it read +10.25 and +10.03 dBm at
-25 dBm, against +10.22 and +10.01 dBm without it, and +5.16 and +4.46 dBm at
-37 dBm. The printed +4.46 dBm meets the row's +3 dBm, so the fault is not
caught. In the core the quads and TIAs set the IIP3 at `tt`, and the
auxiliary devices move it by 0.03 dB, while the -37 dBm level reads the
simulator's floor. The Gm stage's own study had already shown that half width
raises its `tt` figure (section 3.5). The fault stays in `signoff/mixer.toml`
and is listed in `signoff/pending` with this figure.

The iip3 bench cost 2620 CPU s for its three corners, of which 1453 s at `tt`
for both levels, about 5.6 CPU s per simulated us at the default tolerance and
8.3 with reltol of 1e-4. The bw bench cost 459 CPU s for its three corners,
about 6.1 CPU s per us. `signoff/budget.md` counts both.
