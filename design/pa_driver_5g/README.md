# pa_driver_5g: hand sizing

A 5 GHz cascode driver stage: Q1 (common emitter, lightly degenerated) under Q2 (common
base), biased by a degenerated npn13G2 mirror fed from a CMOS reference (a beta multiplier
of sg13_lv_nmos and sg13_lv_pmos with start-up, step 6), matched at the input
by a resistive shunt and shunt feedback, and at the output by an L-match made of the bench's
tank inductor and a series cap_cmim. Ports: RFIN RFOUT LC VDD VSS. The limits are those of
the specification (`signoff/pa_driver_5g.limits.toml`); the sizes are in `sizes.toml`.

Equations are those of *Radio-Frequency Integrated Circuit Design*, sections "Class A
amplifier" (load line), "Clipping model for class A" (the 1.122 V_p amplitude at the P1dB
drive) and the tank and matching relations of the power-amplifier chapters. V_T = 25.85 mV
at 27 C. Kit figures: rppd 260 ohm/sq (234 and 286 ohm/sq at the res corners, ±10 %) plus
70 ohm um / w for its two heads (the same at every corner; the kit's resistor corner library
moves only the sheet resistance); cap_cmim 1.5 fF/um2 (±10 % at the cap corners); npn13G2
emitter 0.07 x 0.90 um (mask) per Nx, model valid to 3 mA per emitter; every npn13G2
instance draws its area with 10 % sigma in the mismatch models, whatever its Nx.

The runs that made the figures below:

- **Sign-off run**: `signoff run signoff/pa_driver_5g.toml` on the extracted netlist of this
  sizing (commit 71042db), nine corners, the operating range and 40 mismatch samples at tt:
  SIGNOFF OPEN, every row met but range_op1db, range_idd_p1db and range_s21_rc, which are
  pending. It is the run of *pa_driver_5g: datasheet*, section "The run". Its figures are
  the extracted ones of step 7.
- **Schematic run (this sizing)**: `signoff sim signoff/pa_driver_5g.toml BENCH
  --schematic` for dc, sparam, p1db, twotone and bias at commit 71042db; it prints the worst
  corner of each row ("sim" in step 7) and, with `--at`, the temperature points of step 6.
- **Study runs**: the benches' decks with the sign-off's corner headers on copies of the
  schematic or of the extracted netlist with device values edited, for the CMOS reference's
  sizing (step 6) and its re-centre (section "The CMOS-reference re-centre"), and earlier
  for the large-signal re-size (c00 to c17, its section). They are not sign-off figures.
- **Earlier runs** (steps 1 to 5 and the large-signal re-size, on the rppd stand-in at
  commit 579da5f): the schematic run of the decks by `goulan.ngspice.run_jobs`; the AC run
  at tt (the sparam bench's circuit driven at RFIN, read as node ratios at 5 GHz: A =
  v(LC)/v(b1), the port share v(RFOUT)/v(LC), Z_in, v(ref)/v(b1); then 1 A (AC) into LC for
  R_load); the Cref check (the p1db bench at tt and fast with Cref at 30 x 30 um). Their
  figures describe that sizing; where the CMOS reference moved one, step 6 or the re-centre
  says so.

The large-signal figures come from the p1db bench (a single tone at 5 GHz, whole-dBm drives
searched until two bracket 1 dB of compression, read by `python -m goulan.post p1db`) and
the twotone bench (two tones 5 MHz apart, `python -m goulan.post twotone`).

```
 RFIN -||- Cin -+- b1 -----+                  VDD
                |          |                   |  (bench: L_tank 1.3 nH + 4.08 ohm)
               RB         Q1 4x(Nx=2) -- c1 -- Q2 4x(Nx=2) --- LC -+- Ct -- VSS
                |          |             base: cas                 +-||- Cout -- RFOUT
  MP3 ----- ref -- Qr_0,   e1            Rtop (VDD), held by Qsh + Rx, Cdec
  (step 6)        Qr_1     |            RF + CF: LC -> b1 (shunt feedback)
                  (Nx=1)  RE 4x(w=116u)
                  Rer||Cer |
                 (rhigh)  VSS
```

## Step 1: voltage limits (finding R1: VCE judged at the P1dB drive)

The collector sits at VDD through the tank inductor; the bench's series R (4.08 ohm) also
carries Q2's DC current: LC = 1.5 - 7.05 mA x 4.08 ohm = 1.471 V at tt (sim 1.471 V).

The clipping model puts the amplitude at the P1dB drive at 1.122 V_p (V_p at the clip
onset). With m_V = 0.05 V of margin for corners and mismatch:

    VCE_q2 + 1.122 V_p <= 1.5 - 0.05   and   VCE_q2 - 1.122 V_p >= 0.4 (knee floor)

The peak of Q2 and the trough of Q1 want V_E2 high, the trough of Q2 wants it low. With Q2's
base tied to VDD, V_E2 = VDD - VBE2 = 0.63 V would leave Q2 0.61 V of room up and 0.44 V
down; a divider on Q2's base, Rcas (VDD to cas) and Rcas2 (cas to VSS), brings the two
nearer while Q1 keeps 0.54 V:

    Rcas  = 260 x 3.01 / 1.006 + 70/1.0 = 848 ohm;  Rcas2 = 260 x 29.8 / 0.506 + 70/0.5 = 15.45 kohm
    V_cas = 1.5 x 15.45 / 16.30 - I_B2 (12 uA) x (848 || 15450 ohm) = 1.422 - 0.010 = 1.412 V (sim 1.413 V)
    V_E2  = V_cas - VBE2 = 1.412 - 0.870 = 0.542 V (sim c1 = 0.543 V)
    VCE_q2 = 1.471 - 0.542 = 0.929 V (sim 0.928 V)
    -> 1.122 V_p <= min(1.45 - 0.929, 0.929 - 0.40) = 0.521 V, V_p <= 0.464 V

Rcas grew from 561 to 848 ohm in the large-signal re-size, lowering V_cas from 1.440 to
1.413 V (sim, tt). With a quarter of the degeneration Q1's emitter sits 11 mV lower than
before (3 mV against 14 mV), room that Q1 can give up; the lower V_cas hands it to Q2's
trough. At the P1dB drive the two troughs are least at different corners, Q1's at slow and
Q2's at fast, and V_cas shares the room between them. V_cas alone cannot give both the room
they need; see the section "The large-signal re-size".

Q1 at rest: VCE1 = V_E2 - I_q R_E = 0.542 - 0.003 = 0.539 V (sim 0.540 V). At the P1dB drive
the current peak (2 I_q in the clipping model) raises e1 by I_q R_E and Q2's VBE by
V_T ln 2: 0.542 - 0.006 - 0.018 = 0.518 V by hand. The p1db bench gives 0.439 V at tt on the
schematic run and 0.429 V in the sign-off run. The hand model misses two things: at the tt
P1dB drive (schematic run, -10 dBm available) Q1's emitter current peaks at 20.4 mA, 2.9
I_q, not 2 I_q, and c1 falls 95 mV at that peak (0.543 to 0.448 V), of which
V_T ln(20.4 / 7.07) accounts for 27 mV; the rest of Q2's VBE at 20 mA is outside the hand
model. At tt Q2 keeps 0.55 V at its own trough, so here it is not Q2's saturation that pulls
c1 down, the reading the previous sizing's figures at fast gave. The least VCE of Q1 is
therefore the p1db bench's figure, not this estimate (second design review, case 4).

## Step 2: current and load (finding R2: tank and feedback losses in the budget)

*Worked on the rppd stand-in (commit 579da5f). The CMOS-reference re-centre moved RF to
2 x 4.4 um (605 ohm), Cin to 75 x 75 um and removed Cref; the figures below are that
sizing's.*

The collector sees R_load = R_match || R_p || R_F,out:

    R_p = Q omega L = 10 x 2 pi x 5 GHz x 1.3 nH = 408 ohm (the bench's L at Q = 10)
    R_F = 260 x 5.17 / 2.006 + 35 = 705 ohm, in series with CF (1.64 pF, 19.4 ohm) to b1
    R_match = 50 (1 + Q_m^2) = 51.5 ohm (step 4)
    R_load = 1 / (1/51.5 + 1/408 + 1/705) = 42.9 ohm by hand; sim 35.6 ohm (AC run:
             35.6 - j1.4 ohm; the rest is Q2's output and b1 not being a true AC ground)

Only R_load / R_match of the collector power reaches the port: 83 % by hand, 69 % in the
AC run (port voltage / collector voltage = 0.984 at 5 GHz: 0.984^2 x 35.6 / 50). Before the
re-size, with Cout 1.84 pF, these were 82 % and 65 %.

The load is chosen so that the current, not VCE, limits first: at the onset of cut-off the
collector current amplitude is I_q, so

    V_c = I_q x R_load = 7.05 mA x 35.6 ohm = 0.251 V <= V_p = 0.464 V
    P_port at the onset = 0.69 x 0.251 V x 7.05 mA / 2 = 0.61 mW = -2.1 dBm
    OP1dB, two-sided clipping model: onset + 1.0 dB = -1.1 dBm
    OP1dB, one-sided (cut-off only; second design review, case 2): the fundamental at 1 dB
          compression is 1.33 x onset, +2.5 dB: +0.4 dBm

The p1db bench gives +2.69 dBm at tt on the schematic run (+2.66 dBm in the sign-off run):
the exponential device delivers current peaks of 2.9 I_q at the P1dB drive (20.4 mA at
tt, step 1) and its mean current rises with drive (Q1's mean 7.09 to 8.48 mA at tt, +20 %),
neither of which the clipping model holds. Both hand figures are low, the one-sided one by
2.3 dB (2.4 dB before the re-size). By the clipping model alone the block would miss the
0 dBm limit with two-sided clipping and meet it by 0.4 dB with one-sided; the bench's
margin (+1.01 dBm at slow, sign-off run) rests on the device's behaviour beyond the model,
which the sizing tool's clipping model is to predict (pending row goulan:sizing).

    Idd = I_q + I_ref + I_divider = 7.05 + 0.93 + 0.09 = 8.07 mA (sim 8.10 mA)

## Step 3: device size

Q1 and Q2 are each four instances of Nx = 2 (8 emitters, mask area 8 x 0.063 = 0.504 um2):

    Jc = 7.05 mA / 0.504 um2 = 14.0 mA/um2 at rest, 28.0 mA/um2 at 2 I_q
    per emitter: 0.88 mA at rest, 1.76 mA at 2 I_q (model limit 3 mA)

28.0 mA/um2 lies at the low end of the peak-fT densities the design review measured (28
mA/um2 at VCE 0.5 V to 44 mA/um2 at 1.5 V). The current peaks of the p1db bench lie above 2
I_q (schematic run, Q1's emitter current from e1 across R_E): 20.4 mA at the tt P1dB drive
(2.55 mA an emitter) and 22.8 mA at fast at -9 dBm available, 0.1 dB above its P1dB drive
(2.85 mA an emitter, under the model's 3 mA by 5 %). Qr is one instance of Nx = 1 at about
the same density (0.93 mA / 0.063 um2 = 14.7 mA/um2), so its VBE matches Q1's to 0.2 mV
(sim).

## Step 4: tank and output match

The series cap was enlarged in the large-signal re-size, from 35 x 35 um to 49.5 x 49.5 um,
so that the L-match comes from 50 ohm up to about 51.5 ohm only and the collector swing for
a given drive falls (study c11: Q2's least VCE at fast 0.356 to 0.384 V, S21 at slow
-0.16 dB).

    series element: Cout = 49.5 x 49.5 um: 49.5^2 x 1.5 fF + 4 x 49.5 x 0.04 fF = 3.68 pF,
                    X_C = 1/(2 pi x 5 GHz x 3.68 pF) = 8.64 ohm
                    Q_m = X_C / 50 = 0.173, R_match = 50 (1 + Q_m^2) = 51.5 ohm
    shunt element:  B = Q_m / R_match = 3.4 mS inductive at LC
    tank L 1.3 nH:  1/(omega L) = 24.5 mS inductive
    at resonance the capacitance at LC would be (24.5 - 3.4) mS / omega = 0.67 pF;
    Ct = 21.7 x 21.7 um is 0.71 pF, so LC is tuned 0.04 pF capacitive of resonance (0.11 pF
    before the re-size)

Ct was moved from 21.4 to 21.7 um in the re-size, toward the slow-cap corner: it shifts
margin from slow_capfast and fast_capslow to OP1dB at slow and Q2's VCE at fast (study c16,
c17). The worst flatness is 0.89 dB (slow_capfast, schematic run) and 0.88 dB (slow,
sign-off run), against 2 dB.

By hand at LC: G = 19.4 (port branch) + 2.4 (L) + 1.4 (R_F) = 23.3 mS, B = +1.2 mS,
|Z| = 42.9 ohm; sim 35.6 ohm (AC run).

## Step 5: input match and gain

*Worked on the rppd stand-in (commit 579da5f). The CMOS-reference re-centre moved RF to
2 x 4.4 um (605 ohm), Cin to 75 x 75 um and removed Cref; RB is now 8 x 2.31 um with Cer
across Rer (step 6, "The ref node at 5 GHz"). The figures below are that sizing's.*

Q1: gm = I_q / V_T = 7.05 / 25.85 = 0.273 S; unbypassed degeneration R_E = 0.431 ohm (four
rppd 116 x 0.5 um in parallel: (260 x 0.5 / 116.006 + 70/116) / 4), gm R_E = 0.12 (second
design review, case 3: held near 1.5 V_T or below, here 0.12 V_T), gm_eff = 0.273 / 1.12 =
0.244 S. The re-size quartered the degeneration (R_E 1.72 to 0.43 ohm, gm R_E 0.55 to
0.12): with less degeneration the same S21 needs less current (study c10: 18 % less
current for the same S21 at slow), and less current is what the supply current at the P1dB
drive needed. The cost is a wider mismatch spread of I_q (step 6).

Input: RB = 260 x 0.84 / 8.006 + 70/8 = 36.0 ohm to the ref node. Before the re-size the ref
node was an AC ground: Cref 30 x 30 um (1.35 pF, 24 ohm at 5 GHz) with Qr's 1/gm (25 ohm)
made it about 17 ohm, and RB was 137 ohm, so ref carried 0.11 of b1's swing by hand (0.15,
AC run of the previous netlist). It is no longer one. Cref is now 10 x 10 um (0.15 pF,
210 ohm at 5 GHz), and the node is Qr's 1/gm + Rer (27.8 + 3.4 = 31.3 ohm at 0.93 mA)
in parallel with Cref and Rref: 29.3 - j4.2 ohm. With RB at 36 ohm, ref carries 0.45 of
b1's swing by hand and 0.63 in the AC run: Qr's impedance at 5 GHz is above its
low-frequency 1/gm + Rer (not split further here).

So Qr sees part of the RF swing and rectifies it. Qr's mean current is held by Rref, so
under drive the mean of ref falls (schematic run, tt, at the P1dB drive: 0.8767 to
0.8675 V), and with it the mean base voltage of Q1 through RB, which holds Q1's mean
current down. The effect is measurable but modest. In the Cref check, with Cref back at
1.35 pF the supply current at the same output power is 0.27 mA higher at tt (9.79 against
9.51 mA at +2.66 dBm, interpolated between drives) and 0.26 mA higher at fast (11.27
against 11.01 mA at +4.34 dBm), and the small-signal gain falls 1.9 dB at tt and 1.5 dB at
fast, since RB and RF were set for the new node. The
supply-current row is met mainly through the lower quiescent current (section "The
large-signal re-size").

The feedback path gives R_F / (1 + A), A the voltage gain b1 to LC. Hand: A = gm_eff x
R_load = 0.244 x 35.6 = 8.7; AC run 4.81 (the model's emitter and base resistances of Q1
take the rest). With the simulated A:

    R_F / (1 + A) = 705 / 5.81 = 121 ohm;  (36.0 + 29.3 - j4.2) || 121 = 42.5 - j1.8 ohm
    sim Z_in = 51.2 - j14.3 ohm at 5 GHz (AC run; the hand's ref node is lower than the
          simulation's, 0.45 against 0.63 of b1's swing, which puts the hand Z_in low)
    V_b1 / V_s = |Z_in| / |Z_in + 50| = 53.1 / 102.2 = 0.520
    S21 = 2 x 0.520 x 4.81 x 0.984 = 4.92 = 13.8 dB (sim 13.67 dB)
    Cin = 70.9 x 70.9 um = 7.55 pF: |X| = 4.2 ohm at 5 GHz

Extraction lowers S21 and raises S11. On the first layout b1 carried 60 fF more to VSS
(mostly the Metal5 bottom plates of Cin and CF over the substrate, which the cap_cmim model
leaves out). On this layout, from the schematic run to the sign-off run, S21 falls 0.22 dB
at tt (13.67 to 13.45 dB) and 0.36 dB at slow (12.88 to 12.52 dB), and the worst S11 rises
from -16.27 to -12.38 dB at tt and from -13.85 to -10.71 dB at slow_capfast. RB, RF, Cref,
Ct and Cout were therefore set in the study, on the extracted netlist of the previous layout
(with Cin and CF as set there). The study predicted a worst S11 of -11.08 dB; the sign-off
run on the new layout gives -10.71 dB at slow_capfast, 0.71 dB inside the limit.

## Step 6: bias (finding R3: 10 % area sigma on every HBT instance)

The block biases itself with a CMOS reference (the rppd stand-in of the earlier sizings is
gone): a beta multiplier of sg13_lv_nmos and sg13_lv_pmos with an rppd resistor, a
start-up branch, a PMOS mirror that feeds the degenerated npn13G2 mirror (Qr_0, Qr_1, Rer,
with Cer across Rer), and a cascode base held at a replica VBE plus a drop of the reference
current. The sizes below are the present ones; figures marked "sign-off" are from the
sign-off run on the extracted netlist (*pa_driver_5g: datasheet*, section "The run"),
"schematic" from `signoff sim signoff/pa_driver_5g.toml dc|bias --schematic` on the same
design (commit 71042db).

```
  VDD ----+---------+-----------+------------------+-----------+------- Rtop -- cas
          |         |           |                  |           |                 |
   MP1 (diode) --- MP2         MP3 (30 x MP1)     Rsu          |        Rx      Qsh (c)
   5/0.5    pg      5/0.5       150/0.5, ng 30     |           |         |       |
          |         |           |                 su -- MNi (gate)       m ----- Qsh (b)
        MN2 (K = 8) MN1b        ref -- RB -- b1    |    drain on pg      |       Qsh (e) VSS
        160/1       10/1 (diode) |                MNs (gate nb)         MNd (gate nb), Rm
          |         nx -> nb    Qr_0, Qr_1 (Nx = 1)
         ns        MN1 (diode, nb) |
        Rbias       20/1          er -- Rer (rhigh 36 x 1 um) || Cer -- VSS
          |         |
         VSS       VSS
```

### The reference core

MN1 (20/1 um) and MN2 (K = 8 times as wide) carry equal currents (MP1 and MP2 mirror them);
their gate voltages differ by the drop on Rbias. In weak inversion that drop is
n V_T ln K = 1.35 x 25.85 mV x ln 8 = 72.6 mV, on Rbias = 260 ohm/sq x 13.1 / 1.006 + 2 x 35
ohm = 3456 ohm: I_core = 21.0 uA, a current proportional to absolute temperature over a
resistor (PTAT/R). The core runs in moderate inversion, where the same K needs more drop:
0.102 V on Rbias at tt (sign-off), I_core = 29.5 uA (the bias bench). MN1b, a diode between
MP2's drain and MN1, lifts MP2's drain from nb (0.28 V) to nx (0.65 V) so that MP2 sees at
most 1.0 V, not 1.3 V, from drain to source and bulk at 1.575 V and 85 C.

Start-up: with no current, nb sits at VSS, MNs is off, Rsu (rppd 0.5 x 96 um, 50 kohm) pulls
su to VDD and MNi pulls pg down, which turns MP1 and MP2 on and the loop starts. Running, MNs
(three times MN1's W/L at the same gate voltage) holds su at 24 mV (tt), so MNi is off and
injects nothing; the start-up costs (VDD - V_su) / Rsu = 30 uA. With MNi's gate tied off
(the fault no_startup) the loop still leaves its zero state, through leakage, but slowly:
in the sign-off's fault run 6 of 9 corners are more than 2 % short of the operating point
50 ns after a 1 ns ramp (6.75 % at slow), where the start-up branch brings every corner
within 1.07 % (fast_rcslow; 1.02 % at -40 C, slow; sign-off).

### The output mirror and the HBT mirror

MP3 is 30 times MP1: the feed into the Qr pair is 30 I_core = 883 uA (tt, sign-off; ratio
29.93). The Qr pair (two Nx = 1 instances, so that their 10 % area sigma averages to 7.1 %)
sits at half Q1's current density, and Rer sets the current ratio: Q1's four Nx = 2
instances and the Qr pair share a base node, so

    I1 = (8 / 2) feed exp((V(er) - V(e1) - re2 I1/4 + re1 feed/2) / (nf V_T))
         x sqrt((1 + feed/2/ikf1) / (1 + I1/4/ikf2))

with the kit's VBIC emitter resistance re = 7.13 ohm x 4/Nx and knee current ikf = 9 mA x
Nx/4, nf = 1.018. The hand chain of the supply current (feed, I1, the cascode branch, the
core and the start-up) from the dc bench's node voltages is held to the bench's I_dd within
7 % (`tests/test_benches.py::test_dc_bench_current`).

Rer is rhigh, not rppd, on purpose (the plan lists rppd for the bias cell; this is the one
departure). The feed is PTAT/R with R the rppd corner (±10 %); the voltage on Rer is feed x
Rer. With Rer of rppd that product ignores the resistor corner and the mirror passes the
feed's ±12 % straight on (schematic study: I_dd fast/slow 1.49). With Rer of rhigh (±25 % at
the corners, -2300 ppm/K) the product falls at the fast corner, where the feed rises, and
the exponent takes back most of the corner: I_dd moves ±3 % with the resistor corner alone
(study: +3.1 % res_bcs, -3.1 % res_wcs, against +12.6 % and -10.0 % with rppd). The same
product falls with temperature (rhigh's -2300 ppm/K against rppd's +170 ppm/K), which takes
the mirror's output from the feed's +0.35 %/K down to +0.23 %/K. The price is a sensitivity
to the HBT corner (±6 %): the Qr pair and Q1 run at different current densities, so their
internal emitter drops differ. The sign-off's fast/slow ratio of I_dd is 1.31 (9.14 / 7.00
mA). Raising the density offset does not narrow it: a study with Rer up to 2.25 times and the
core re-centred took the fast corner from +12.9 % to +10.7 % only, the HBT part growing as
the resistor part shrank.

### The ref node at 5 GHz (Cer and RB)

The bias path is also a shunt on the input: b1 sees RB in series with the ref node, and the
ref node is the Qr pair's 1/gm and emitter resistance over er. Without a capacitor across
Rer that shunt holds two resistors of the resistor corner, RB (rppd, ±10 %) and Rer
(rhigh, ±25 %), and it moves the same way as RF: at res_bcs it loads the input more and
the feedback is stronger, so S21 falls, and at res_wcs S11 rises. Cer (cap_cmim 31.6 x
31.6 um, 1.50 pF, 21.2 ohm at 5 GHz) takes Rer out of the shunt at 5 GHz, and RB (8 x
2.31 um) sets it instead. By hand, at 5 GHz, with the sign-off's feed at each corner:

    Z = RB + V_T / feed + re / 2 + (Rer || Cer)
    RB = 260 x 2.31 / 8.006 + 70/8 = 83.8 ohm (76.3 at res_bcs, 91.3 at res_wcs)
    Rer = 1360 / 35.96 + 2 x 80/36 = 42.3 ohm (32.8 and 51.7)
    slow_rcfast (res_bcs, feed 964 uA): 76.3 + 26.8 + 14.3 + (10.1 - j15.0) = 127.0 - j15.0 ohm
    slow_capfast (res_wcs, feed 765 uA): 91.3 + 33.8 + 14.3 + (7.4 - j18.2) = 146.8 - j18.2 ohm
    without Cer, RB 8 x 0.84 um (36.0 ohm): 106.2 and 137.4 ohm

so the shunt's real part spreads 127 to 147 ohm between the two resistor corners where it
spread 106 to 137 ohm. The schematic's AC run of the sparam bench (Z as v(b1) over the
current in RB) gives 131.7 - j20.7 ohm at slow_rcfast and 150.5 - j25.3 ohm at slow_capfast:
the hand's real part is 3 % low at both, since it leaves out the Qr pair's capacitances. In
the sign-off run S21 at slow_rcfast is 12.18 dB, 0.34 dB under slow (res_wcs) at the same
transistors.

The longer RB lets the mean current rise more under drive, since the Qr pair sees less of
the RF swing and rectifies less. Rbias is therefore 1 x 13.1 um (3 % less feed than at
12.7 um), which holds the supply current at the P1dB drive at fast to 11.86 mA. The price is
output power in the cold: OP1dB at slow, -40 C and 1.425 V is -0.85 dBm (pending row
range_op1db).

### Temperature behaviour (the choice)

The second design review estimated the window from the stand-in's runs: a current with zero
temperature coefficient leaves S21 near 12.1 dB at slow and 85 C; a PTAT current puts the
fast corner near 12.8 mA at 85 C; something near +0.1 %/K fits between. The reference here
is PTAT/R (+0.35 %/K in the feed) and Rer's compensation brings the supply current to about
+0.23 %/K: 6.83 mA at -40 C, 8.07 mA at 27 C, 9.14 mA at 85 C (tt, 1.5 V, schematic). Over
the range rows' points at the seven corners of range_s21 (sign-off) the least S21 is
12.18 dB (slow, 85 C, 1.425 V; 11.93 dB at slow_rcfast, pending row range_s21_rc), the worst S11
-10.07 dB (slow_capfast, 85 C, 1.425 V; -10.29 dB at -40 C) and the largest supply current
10.85 mA (fast, 85 C, 1.575 V). A smaller coefficient would lower S21 at slow and 85 C; a
larger one would worsen S11 at -40 C, where the input's conductance falls with the current.
At 125 C (once, outside the range; datasheet) S21 falls to 12.02 dB at slow and to 11.82 dB
at slow_rcfast (1.425 V), the worst S11 rises to -9.94 dB at slow_capfast (1.425 V), and the
current reaches 11.76 mA at fast and 1.575 V.

The feed (MP3's current, the bias bench, sign-off, uA):

| corner | -40 C, 1.425 V | -40 C, 1.575 V | 27 C, 1.5 V | 85 C, 1.425 V | 85 C, 1.575 V |
|---|---|---|---|---|---|
| tt | 663 | 705 | 883 | 1042 | 1099 |
| slow | 569 | 609 | 765 | 903 | 956 |
| fast | 774 | 820 | 1024 | 1209 | 1271 |
| slow_rcfast | 718 | 768 | 964 | 1138 | 1208 |
| fast_rcslow | 615 | 651 | 813 | 960 | 1007 |
| 40 samples at tt | | | 846 to 919 | | |

The feed moves 6 % between 1.425 and 1.575 V (the PMOS at 0.5 um length and unequal drain
voltages in the core); the supply current moves 9 % (fast, 85 C: 9.94 to 10.85 mA), the
rest through the cascode branch (Rtop) and the HBTs' Early effect.

### Cascode base (second design review, T3)

The cascode base was a divider of VDD, so Q1's headroom fell with the supply and with VBE2
in the cold. Now Rtop (rppd 1 x 1.7 um, 512 ohm) feeds cas from VDD, and Qsh (npn13G2
Nx = 1, collector on cas, emitter on VSS) shunts what is not needed: its base sits at m, below
cas by the drop on Rx (rppd 0.5 x 16.8 um, 8.8 kohm) of MNd's current (half the core
current, mirrored: the reference's part) and Rm's (rppd 0.5 x 29.6 um, 15.4 kohm:
V_BE / Rm). So V(cas) = V_BE(Qsh) + I_x Rx, and Q1's VCE = V(cas) - V_BE(Q2) - V(e1) follows the
drop, not the supply: 0.533 V at tt (sign-off). At 1.425 V and -40 C the shunt runs dry
(V_BE of Q2 rises to 0.93 V) and cas sits at VDD less Rtop's drop: the least quiescent VCE
over the range is 0.461 V (slow_rcfast, -40 C, 1.425 V, sign-off; the review's estimate with
the divider was 0.26 to 0.29 V). The drop's two currents lean opposite ways with temperature
(MNd's PTAT/R, Rm's V_BE/R): Q1's VCE is 0.526 V at -40 C and 0.541 V at 85 C (tt, 1.5 V,
schematic). The split between them is set so that Q1's and Q2's least VCE at the P1dB drive
come out even (0.420 V slow_capfast and slow_rcfast, Q1; 0.421 V fast, Q2; sign-off).

### The sg13_lv devices' voltages

The kit's 1.2 V core devices on the 1.5 V supply: no terminal pair may exceed 1.32 V (the
plan's figure: the devices' 1.2 V plus 10 %; SG13G2 Process Specification, sections 2.1 and
2.2, whose parameters are measured at 1.2 V, Attachment A). No NMOS terminal is on VDD and no
PMOS terminal on VSS: MP3's drain is ref (0.88 V), MP2's is nx (0.65 V), MNi's gate su is near
VSS only while MNi's drain pg is 0.88 V. The dc bench prints the largest pair, mos_vmax_v:
0.866 V at tt, 1.024 V at most over the range (fast_rcslow, -40 C, 1.575 V), 1.025 V at
125 C (fast_rcslow, 1.575 V; sign-off and the 125 C run).

### Mismatch

Q1's four instances average their 10 % area sigma to 5 %; the Qr pair's two to 7.1 %. At the
shared base node a Qr area error moves V_BE(Qr) by (V_T + re1 feed/2) = 37.7 mV per unit and
Q1's current by that over (V_T + re2 I1/4 + R_E I1/4) = 51.6 mV: 0.73 of it; Q1's own error
passes at 0.95. The PMOS mirror (MP3 against MP1, 75 and 2.5 um2 of gate) and the core move
the feed too: over the sign-off's 40 samples it spans 846 to 919 uA, ±4 % about its 883 uA,
some two sigma each way (the first sizing's schematic samples: sigma 2.3 %). The exponent
passes that at (V(er) + V_T + re1 feed/2) / 51.6 mV = 1.4 times:

    sigma(I1) / I1 = sqrt((0.73 x 7.1)^2 + (0.95 x 5)^2 + (1.4 x 2.3)^2) % = 7.7 %
    I1 = 6.9 mA of I_dd = 8.06 mA: sigma(I_dd) = 0.53 mA (6.6 %)
    I_dd at +2.5 sigma = 9.4 mA; with the rise under drive (+30 % at fast): 12.2 mA

Against 12 mA the +2.5 sigma budget at fast's rise is 0.2 mA over; the 40 samples run at tt,
where the rise is +23 %: 9.4 x 1.23 = 11.6 mA. The sign-off's 40 samples give I_dd 7.26 to
10.00 mA and at the P1dB drive 9.02 to 11.43 mA (largest). S21 over the samples: 12.82 dB
least (the first sizing of this reference, schematic, sigma 0.33 dB against 0.50 dB with one
Qr).

The sign-off's extraction writes the Qr pair as one npn13g2 line with nx = 2 (Magic's
`ext2spice lvs` merges the two parallel instances; Q1's and Q2's instances stay apart). Its
mismatch samples therefore draw one area for the pair, with the single instance's 10 %
sigma, where the drawn pair has 7.1 %: the signed 40 samples are pessimistic for the pair.

Bias network time constants (they set the large-signal benches' settle time): b1 through RB
and the ref node, (84 + 29) ohm x (Cin + CF + C_pi, about 9.7 pF) = 1.1 ns; cas, Rtop
(512 ohm) against the shunt Qsh (1/gm at its 67 uA plus Rx / beta, about 400 ohm), 225 ohm x
Cdec 3.76 pF = 0.85 ns (3.0 ns with the divider); er, Rer (42 ohm) x Cer (1.5 pF) = 64 ps.
The p1db and twotone benches settle 15 ns, five times the divider's 3.0 ns, the slowest of
them. Their steps and second methods are held by `tests/test_large_signal_benches.py` on the
extracted netlist (*pa_driver_5g: datasheet*, "The large-signal benches").

## The large-signal re-size

### The previous sizing on the p1db bench

The p1db bench on the extracted netlist of the previous sizing (its layout as at commit
c0ac921; the study's baseline, c00) failed three rows:

| corner | small-signal gain (dB) | OP1dB (dBm) | I_dd at P1dB (mA) | least VCE Q1 / Q2 (V) | VCE peak (V) |
|---|---|---|---|---|---|
| tt | 13.63 | +3.76 | 11.31 | 0.418 / 0.462 | 1.267 |
| slow | 12.65 | +2.03 | 9.74 | 0.411 / 0.574 | 1.199 |
| fast | 14.56 | +5.29 | **13.09** | 0.409 / **0.371** | 1.359 |
| slow_capfast | 12.94 | +2.49 | 9.74 | 0.410 / 0.546 | 1.231 |
| fast_capslow | 14.34 | +4.95 | **13.16** | 0.416 / **0.390** | 1.316 |

Over 40 mismatch samples the supply current at the P1dB drive reached 12.42 mA (2 of 40
samples over 12 mA). Failing: idd_p1db (fast, fast_capslow; limit 12 mA), idd_p1db_mc, and
the project's row vce_min (Q2 at fast and fast_capslow; floor 0.4 V). At fast the least
VCEs of Q1 and Q2 added to 0.780 V, where the two rows need 0.8 V.

### The study

17 configurations, each the extracted netlist of the previous layout with device values
edited (so the figures hold the old layout's wiring), run on the p1db, sparam and dc benches
at the five corners; c17 was also run over 40 mismatch samples. Worst corner of each column:

| cfg | changes | S21 slow (dB) | S11 worst (dB) | I_dd at P1dB, fast (mA) | OP1dB slow (dBm) | least VCE Q1 slow / Q2 fast (V) |
|---|---|---|---|---|---|---|
| c00 | baseline (previous sizing) | 12.67 | -10.73 | 13.09 | +2.03 | 0.411 / 0.371 |
| c01 | Rref 600 ohm (I_q -9 %) | 12.43 | -10.57 | 12.46 | +1.85 | 0.415 / 0.368 |
| c03 | RB 417, RF 450, Rer up | 12.77 | -9.79 | 13.22 | +1.63 | 0.414 / 0.381 |
| c04 | V_cas -25 mV | 12.67 | -10.71 | 12.91 | +1.65 | 0.390 / 0.394 |
| c05 | Q2 Nx 3 | 12.69 | -10.79 | 13.54 | +2.60 | 0.445 / 0.282 |
| c06 | RB 70, RF 1320 | 12.47 | -10.17 | 12.89 | +2.26 | 0.412 / 0.362 |
| c07 | c06 + Cref 10 x 10 | 13.65 | -7.91 | 12.67 | +2.06 | 0.415 / 0.363 |
| c09 | RB 36, RF 1320, Cref 10 x 10 | 13.05 | -9.08 | 12.37 | +1.91 | 0.417 / 0.365 |
| c10 | RE, Rer halved, I_q -18 % | 12.69 | -10.68 | 12.25 | +1.99 | 0.429 / 0.356 |
| c11 | c10 + Cout 49.5 x 49.5 | 12.53 | -10.16 | 12.35 | +1.74 | 0.430 / 0.384 |
| c12 | RE, Rer quartered, I_q 6.8 mA, V_cas -20 mV | 12.40 | -10.05 | 11.99 | +1.55 | 0.419 / 0.392 |
| c13 | c12 + RB 36, Cref 10 x 10, RF 900 | 12.34 | -9.80 | 9.78 | -0.26 | 0.446 / 0.451 |
| c14 | c13 + I_q +16 %, RF 705 | 12.34 | -11.19 | 11.10 | +0.66 | 0.431 / 0.419 |
| c17 | chosen (below) | 12.65 | -11.08 | 11.36 | +1.19 | 0.418 / 0.423 |
| limit | | >= 12 | <= -10 | <= 12 | >= 0 | >= 0.4 |

### Why each simple knob fails, and what the chosen sizing does

- **Current alone (c01).** 9 % less I_q moved OP1dB only 0.07 to 0.18 dB and the supply
  current at the P1dB drive only about 0.7 mA per mA of I_q (13.09 to 12.46 mA at fast,
  still over), for 0.24 dB of S21. With the ref node an AC ground and the base feed stiff,
  the mean current climbed with drive (19 to 22 % over quiescent) instead of clipping at
  cut-off, and Q2's trough at fast barely moved (0.371 to 0.368 V).
- **Which corner.** With one corner library moved at a time (c00 at tt): the fast HBT corner
  alone gives OP1dB +1.28 dB, supply current at P1dB +1.16 mA, Q2's least VCE 0.377 V; the
  fast resistor corner alone adds 0.85 mA of quiescent current but moves S21 only -0.09 dB
  and OP1dB +0.09 dB, because RB and RF fall with it. The fast failures are the HBT corner's
  gain and swing.
- **Cascode base (c04).** The two least VCEs move one for one in opposite directions; their
  sum at fast stays at 0.78 to 0.79 V, under the 0.8 V the two rows need. V_cas alone
  cannot mend both.
- **Larger Q2 (c05).** c1 rises and its dip shrinks (Q1 +0.03 V), but Q2's saturation is
  soft, the stage compresses later (OP1dB at fast +0.6 dB) and Q2 falls to 0.282 V: the
  wrong way.
- **Larger RB (c03).** The rise of the mean current barely changes (13.22 mA at fast); the
  spread of I_q widens (the base-current drop across RB depends on beta) and S11 fails at
  slow (-9.79 dB).
- **Smaller RB, smaller Cref (c06, c07, c09).** The ref node stops being an AC ground; Qr
  sees part of the swing and rectifies it, which lowers the mean of ref under drive and
  holds Q1's mean current down (rise at fast 2.34 mA in c00, 1.52 mA in c09). The input
  impedance rises: more S21, worse S11 (-7.91 dB in c07), which RF has to recover. Alone it
  leaves the current at 12.37 mA and Q2 at 0.365 V.
- **Less degeneration, less current (c10, c12).** Halving R_E holds S21 with 18 % less
  current; quartering it with I_q at 6.8 mA brings the current at the P1dB drive to 11.99 mA
  at fast, just under, but Q2 stays at 0.392 V and S11 at -10.05 dB. The cost is a wider
  mismatch spread of I_q (step 6).
- **Larger Cout (c11).** The output match comes to about 51.5 ohm; the swing for a given
  drive falls (Q2 at fast 0.356 to 0.384 V) for 0.16 dB of S21.
- **Together (c13, c14).** Little degeneration plus the ref node following the swing make
  compression current-limited: in c13 the supply current at P1dB falls to 9.78 mA at fast
  and both VCE rows pass with room, but OP1dB at slow falls to -0.26 dBm. c14 raises the
  current 16 % again, with RF at 705 ohm (S11 back to -11.19 dB), to buy OP1dB back: +0.66
  dBm at slow, 11.10 mA at fast, Q2 0.419 V.
- **Trim (c15 to c17).** A narrow Rref (w = 0.5 um), whose fixed heads (140 ohm) cut the
  fast/slow ratio of I_q from 1.26 to 1.23; V_cas trimmed; Ct toward the slow-cap corner,
  which shifts margin from slow_capfast and fast_capslow to OP1dB at slow and Q2's VCE at
  fast; I_q +2 %. c17 is the choice.

No single knob clears both failing rows: at the fast corner the mean current under drive and
the swing both had to fall while OP1dB at slow stayed above 0 dBm and S11 under -10 dB. The
chosen sizing lowers the quiescent current (9.51 to 8.31 mA at tt, 10.75 to 9.26 mA at fast,
extracted: the earlier sign-off run at commit 931755a and this one) with a quarter of the
degeneration to hold S21, narrows the corner spread with Rref's fixed heads, lowers the
swing with a larger Cout, lets the ref node follow the swing, and shares the room between Q1
and Q2 with V_cas. At fast the two least VCEs now add to 0.861 V (sign-off run). It pays in
OP1dB at slow (+2.03 to +1.01 dBm), S11 margin (0.71 dB) and the mismatch spread of I_q
(sigma 7.2 to 10.0 % by hand).

### The chosen changes (c17)

Sizes in um (w x l); values by the hand formulas above (260 ohm/sq plus 70 ohm um / w,
1.5 fF/um2 plus the perimeter).

| device | old | new | value, old -> new |
|---|---|---|---|
| RE_0 to RE_3 | 29 x 0.5 | 116 x 0.5 | 1.72 -> 0.43 ohm (four in parallel) |
| Rer | 14.5 x 0.5 | 58 x 0.5 | 13.8 -> 3.45 ohm (8 x R_E) |
| Rref | 2 x 3.9 | 0.5 x 1.03 | 541 -> 669 ohm |
| Rcas | 1 x 1.9 | 1 x 3.01 | 561 -> 848 ohm (V_cas 1.440 -> 1.413 V, sim tt) |
| RB | 4 x 1.84 | 8 x 0.84 | 137 -> 36 ohm |
| RF | 2 x 4.87 | 2 x 5.17 | 666 -> 705 ohm |
| Cref | 30 x 30 | 10 x 10 | 1.35 -> 0.15 pF |
| Ct | 21.4 x 21.4 | 21.7 x 21.7 | 0.69 -> 0.71 pF |
| Cout | 35 x 35 | 49.5 x 49.5 | 1.84 -> 3.68 pF |

Unchanged: Q1 and Q2 (four instances of Nx = 2 each), Qr (Nx = 1), Rcas2, Cin, CF, Cdec.
The layout was redrawn from these sizes; the signed figures are the sign-off run's on its
extracted netlist (step 7), not the study's. Against the study's c17 the sign-off run gives
S21 at slow 12.52 dB (study 12.65), worst S11 -10.71 dB (-11.08), supply current at P1dB
11.27 mA at fast (11.36), OP1dB at slow +1.01 dBm (+1.19), least VCE of Q1 at slow 0.417 V
(0.418) and of Q2 at fast 0.426 V (0.423).

## The CMOS-reference re-centre

The first sizing of the CMOS reference (commit d9e184e: Cref 10 x 10 um, MNd 20/1, Rm 0.5 x
40 um, Rx 0.5 x 16.2 um, Rbias 1 x 13.75 um, RF 2 x 5.17 um, Cin 70.9 x 70.9 um) met every
row on the schematic, but on the extracted netlist the worst S11 missed at slow_capfast
(-9.72 dB) and over the range (-9.42 dB at slow_capfast, -40 C, 1.425 V), and the supply
current ran 6 % above the schematic's. The runs below made the changes; each is the benches'
decks with the sign-off's corner headers, run by ngspice on a copy of the netlist with
device values edited ("study runs"; not sign-off figures).

**Why S11 moved.** The stand-in's ref node was the diode Qr (1/gm 28 ohm, re 28.5 ohm) over a
3.5 ohm Rer; the Qr pair with the rhigh Rer sits at 45 + 37 = 82 ohm, so the path RB + ref
carried less of the input's conductance and Cref (0.15 pF) a larger share of its
susceptance: Z_in at slow_capfast went from 57.3 - j19.7 to 60.0 - j29.1 ohm (schematic).

**The ref node and Qr's emitter (schematic study, 27 combinations).** Removing Cref improved
both S21 and S11 and cost nothing at drive; a capacitor across Rer (giving Qr back its
rectification) cut the rise of the current under drive (fast: +16 % instead of +27 %) but
took the output compression point at slow down to 0 dBm, because the same rectification that
holds the mean current down compresses the gain; a larger RB raised S21 and the rise and
worsened S11.

| ref node | S21 tt / slow_capfast (dB) | S11 tt / slow_capfast / slow_capfast -40 C 1.425 V (dB) | I_dd at P1dB, fast (mA) | OP1dB slow (dBm) |
|---|---|---|---|---|
| Cref 10 x 10, RB 36 ohm (first sizing) | 13.74 / 12.93 | -13.42 / -11.07 / -10.69 | 10.99 | +0.80 |
| no Cref, RB 36 ohm (chosen) | 13.95 / 13.17 | -15.30 / -12.06 / -11.57 | 10.93 | +0.67 |
| no Cref, RB 60 ohm | 14.25 / 13.43 | -14.18 / -11.19 / -10.81 | 11.56 | +1.15 |
| no Cref, 0.6 pF across Rer | 13.67 / 12.86 | -14.55 / -11.98 / -11.68 | 10.67 | -0.05 |
| no Cref, 1.8 pF across Rer | 13.27 / 12.48 | -15.57 / -13.40 / -13.33 | 9.97 | P1dB below the sweep |

**Q1's and Q2's least VCE at drive (schematic study).** The cascode drop's share from MNd
(the core current, PTAT/R) made c1 25 mV higher at fast than at slow, so Q2 left the model's
range first at fast (0.411 V) while Q1 at slow had 35 mV to spare. Moving the drop towards
Rm's V_BE/R (MNd 10/1, half of MN1; Rm 0.5 x 29.6 um, 15.4 kohm) and lengthening Rx to
16.8 um (8.8 kohm) balanced them: least VCE 0.429 V at fast (Q2) and 0.429 V at slow (Q1),
0.435 V at tt; over the range the least quiescent VCE stayed 0.465 V (slow, -40 C, 1.425 V).

**The Rer return (layout).** On the extracted netlist Rer's VSS head sat 3.6 ohm above the
rail (a Metal1-only plate) and er's label 0.9 ohm from Rer's head: 4.6 mV more on the mirror's
exponent, +7 % of current. The layout now takes Rer's head down on Metal1 to Metal5 (0.36
ohm) and er on a wider Metal2 + Metal3 bar (0.26 ohm), read from Magic's resistor mesh.

**The input on the extracted netlist (study on the extracted netlist of commit 4aa4658).**
The extraction adds 76 fF from b1 to VSS (mostly Cin's bottom plate on Metal5) and costs S11
2.5 to 3 dB against the schematic. The knobs trade S11 against S21 at the slow corner:
a shorter RF (more feedback) +0.3 dB S11 for -0.14 dB S21 per 0.3 um; a larger Ct shifts the
output tank and trades alike; a larger Cin helps S11 alone (+0.3 dB from 70.9 to 85 um) but
one MIM may be at most 5625 um2 (MIM.g), so Cin is 75 x 75 um; more current helps both but
the supply current at the P1dB drive at fast (12 mA) caps it (Rbias 12.5 um: 9.97 mA
quiescent, 12.08 mA at drive).

| RF (um), Ct (um), Rbias (um) | S21 slow 85 C 1.425 V | S21 slow_capfast | S11 slow_capfast | S11 slow_capfast -40 C 1.425 V |
|---|---|---|---|---|
| 4.6, 21.7, 13.0 | 12.13 | 12.68 | -10.26 | -9.97 |
| 4.4, 21.7, 13.0 | 12.04 | 12.58 | -10.44 | -10.15 |
| 4.4, 21.7, 12.8 (chosen) | 12.11 | 12.65 | -10.49 | -10.20 |
| 4.6, 23.0, 12.8 | 11.97 | 12.67 | -10.62 | -10.31 |
| 4.4, 23.0, 12.8 | 11.89 | 12.58 | -10.82 | -10.51 |

The chosen point left about 0.1 dB on S21 at slow, 85 C and 1.425 V and 0.2 dB on S11 at
slow_capfast, -40 C and 1.425 V. Rbias has since moved to 13.1 um, with Cer across Rer and
RB at 8 x 2.31 um (step 6, "The ref node at 5 GHz"); the sign-off run leaves 0.18 dB on S21
there and 0.07 dB on S11 at slow_capfast, 85 C and 1.425 V. The two range rows pull RF in
opposite ways, and
the current that would help both is held by the supply current at drive at fast, where the
bias spreads 1.31 times from slow (HBT corner ±6 % through the mirror's density offset, MOS
±3 %, the resistor corner ±3 % after Rer's compensation). An inductive element at the input
(the input is capacitive: Q1's C_pi and the b1 parasitics) would free S11 from this trade;
none is in the plan's device list.

## Step 7: predictions at the P1dB drive, where the rows judge them

The hand column is the large-signal re-size's (step 2 and its section), not redone for the
CMOS reference; the sizer issue is to make these predictions by code. "Sim" is `signoff sim
signoff/pa_driver_5g.toml BENCH --schematic` on this design (commit 71042db), which prints
the worst corner of each row; "extracted" is the sign-off run (*pa_driver_5g: datasheet*,
section "The run").

| figure | hand | sim (schematic, worst corner) | extracted (sign-off run) | limit |
|---|---|---|---|---|
| S21 at 5 GHz | 13.8 dB (with the simulated A) | 13.06 dB slow, 12.60 dB slow_rcfast; 40 samples 13.10 dB least; range 12.72 dB (12.34 dB slow_rcfast) | 13.47 dB tt, 12.52 dB slow, 12.18 dB slow_rcfast; 40 samples 12.82 dB least; range 12.18 dB (11.93 dB slow_rcfast, pending) | >= 12 dB |
| worst S11, 4.75 to 5.25 GHz | Z_in 42.5 ohm: -21.8 dB (resistive part) | -12.72 dB slow_capfast; range -12.38 dB | -12.30 dB tt, -10.32 dB slow_capfast; 40 samples -11.88 dB; range -10.07 dB | <= -10 dB |
| I_dd, quiescent | 8.07 mA | 9.14 mA fast; range 10.83 mA | 8.06 mA tt, 9.14 mA fast; range 10.85 mA | <= 12 mA |
| I_dd, 40 mismatch samples | 9.4 mA at +2.5 sigma (step 6) | 9.24 mA (largest) | 10.00 mA (largest) | <= 12 mA |
| OP1dB | -1.1 dBm (two-sided), +0.4 dBm (one-sided) | +1.13 dBm slow; 40 samples +2.05 dBm least | +2.80 dBm tt, +0.85 dBm slow, +4.75 dBm fast; 40 samples +1.96 dBm least | >= 0 dBm |
| OIP3 | not modelled here (sizing tool) | 11.18 dBm slow | 13.07 dBm tt, 10.94 dBm slow, 15.23 dBm fast | >= 10 dBm |
| VCE peak at P1dB, every HBT | 0.929 + 1.33 x 0.251 = 1.26 V (Q2, one-sided) | 1.413 V slow_rcfast (Qsh) | 1.409 V tt, 1.407 V slow, 1.411 V fast (Qsh; Q2 1.224 V at tt); 40 samples 1.417 V | <= 1.5 V |
| least VCE of Q1 and Q2 at P1dB | 0.518 V (Q1), 0.594 V (Q2, one-sided) | 0.417 V fast; 40 samples 0.417 V | 0.425 V tt, 0.422 V slow, 0.421 V fast, 0.420 V slow_capfast and slow_rcfast; 40 samples 0.4065 V | >= 0.4 V (model range) |
| I_dd at P1dB | 8.7 mA (cut-off alone: the mean +8.7 % of I_q) | **12.02 mA fast**; 40 samples 10.97 mA | 9.88 mA tt, 8.25 mA slow, 11.86 mA fast, 11.83 mA fast_capslow; 40 samples 11.43 mA | <= 12 mA |
| PAE at P1dB | 7.9 % (the one-sided OP1dB, S21 - 1 dB and the I_dd above) | 9.83 % slow | 12.2 % tt, 9.2 % slow, 16.1 % fast | >= 8 % (stretch) |

The rows are judged on the extracted netlist, where every row is met but the three pending
range rows (SIGNOFF OPEN). The least margins there: S11 0.07 dB at slow_capfast, 85 C and
1.425 V (0.32 dB at 27 C); the least VCE at drive 6.5 mV over the 40 samples and 20 mV at
slow_capfast and slow_rcfast (the benches read VCE at the label nodes; *pa_driver_5g: wire
resistance to the npn13G2 pins* estimates the drop to Q1's own pins on an earlier layout);
the supply current at the P1dB drive 0.14 mA at fast; S21 0.18 dB at slow_rcfast and at
slow, 85 C and 1.425 V. The project's row ip1db (input P1dB at least -12 dBm) is met at
-10.63 dBm (slow). On the schematic the supply current at the P1dB drive at fast is
12.02 mA, over the limit: the extraction's wiring lowers it by 0.16 mA, so the signed
margin rests on the layout's parasitics. The schematic's S11 is 2.4 dB better than the
extracted netlist's at slow_capfast: the extraction adds the b1 parasitics, most of them
Cin's bottom plate (76 fF from b1 to VSS on the layout of commit 4aa4658).

The hand model's gaps, which the sizing tool is to close (pending row goulan:sizing): OP1dB
low by 2 to 3 dB even with one-sided clipping, because the device's current peaks reach
about 3 I_q and its mean rises 23 % (tt) to 30 % (fast) under drive where cut-off alone
gives 8.7 %; the least VCE high by 80 to 170 mV; OIP3 not predicted at all (finding R5: from
a1/a3 of the degenerated, feedback-closed Q1).
