Conveyor: folded class-AB stage with a transimpedance output
============================================================

Each input leg drives a complementary source-follower pair (XMNP and XMPP for INP, XMNN and
XMPN for INN) whose gates take the leg through their own 1.5 pF MIM. The X nodes carry Rin
between them. The follower drains of the INP leg are folded into common-gate devices (XMCP,
XMCN) that are fed near the rails by XMA with the servo mirror XMSM, and by XMB. The folded
currents reach the gates ZP and ZN of a class-AB push-pull output (XMOP, XMON) with a floating
class-AB control (XMFP, XMFN) between them. Rz (XRZA and XRZB in parallel) returns from VG to
ZP and ZN, so the output stage forces the folded current through Rz. No current mirror sits in
the signal path.

::

    INP -||- GNP  XMNP: drain AP, source XP       AP -- XMCP (gate VCP) --> ZP --+-- XMOP (VDDO)
    INP -||- GPP  XMPP: drain BP, source XP       BP -- XMCN (gate VCN) --> ZN --+-- XMON (VSS)
    INN -||- GNN, GPN  XMNN, XMPN: drains at AN, BN      XMFP, XMFN between ZP and ZN
    XP -- Rin || Cin -- XN    XMA, XMSM: VDD to AP    XMB: BP to VSS    ZP -- Rza -- VG -- Rzb -- ZN

Gain
----

    G = kc Af Rz / (Rin + RsP + RsN) T / (1 + T),   Rz = Rza || Rzb

kc is the coupling loss (0.98), Af the gain of a follower pair into X (about 0.86, because the
NMOS body sits at VSS), and RsP and RsN are the pairs' output resistances, about 0.75 kohm each
at slow. The output loop gain T is gm of XMOP and XMON times Rz, not times their output
resistance, because the output must supply the whole signal current through Rz. With 21 uA
in each output device at slow and 66 uA at fast, gm is 0.84 to 1.39 mS and T is 17 to 25. Rz is
21 kohm and Rin 3.6 kohm at slow, both rppd. The followers run in weak inversion, so Rs follows
n UT / Iq. Their current comes from a local reference, a PMOS diode fed by one bias unit on
VBN and by an rppd resistor, which holds better over the supply than the resistor alone, and a
third of Rin is rsil against the followers' drift with the passives
(doc/notes/conveyor-crossings.rst). VBP stays a port and is not used.

Bias
----

The follower replica is one NMOS diode (XMRN) above one PMOS (XMRP) whose gate is at VSS, fed
from the top by XMSR. The PMOS follower gates are biased from VSS through their rppd
resistors, so no divider sets the replica midpoint and no two sources meet at one node. The
NMOS follower gates take GNREF through their own rppd resistors.

A servo holds the mean of VG at VT = VDD / 2. VG is filtered by XRLP into XCLP, whose other
plate is VT, and an NMOS pair compares the filtered VG with VT. The pair's output current is
mirrored eight times into AP, so under a third of the fold current passes through the servo.
Its loop gain is about 4 (gm of XMS1 is 47 uS at slow), which leaves VG's mean 19 to 36 mV
below VT. Its high-pass adds to the gate couplings', and VG's response is 3 dB down at 2.4 MHz
at slow and 3.5 MHz at fast.

Headroom at ss, 1.14 V, -40 C
-----------------------------

Figures are VDS - VDSAT from the operating point of conveyor_op at slow (signoff sim,
schematic).

=====================  ==========================================  ==========
branch                 limiting device                             margin
=====================  ==========================================  ==========
replica                XMSR, 0.19 V above GNREF                    +85 mV
INP follower leg       XMA at 0.16 V, XMB at 0.16 V                +56 mV
fold to output         XMCN, ZN 0.45 V over BP 0.16 V              +0.18 V
floating control       XMFN and XMFP, ZP - ZN = 0.15 V             +51 mV
class-AB replicas      XMFPS under XMOPR and XMFPR                 +40 mV
servo                  XMSM, parallel to XMA                       +51 mV
output                 VG from 0.11 to 1.00 V, one device at rail  in loop
=====================  ==========================================  ==========

At fast the fold cascodes XMCP and XMCN sit 5 to 27 mV inside triode, because the fold current
there is 1.8 times that at slow. The saturation row holds at slow only.

Supply current
--------------

=================================  =========  ===========  ========
branch                             slow (uA)  typical (uA)  fast (uA)
=================================  =========  ===========  ========
reference, NREF, replica           17         22           30
INP leg (XMA and XMSM)             37         53           77
INN leg                            17         25           35
output stage, quiescent            21         38           66
cascode, class-AB and servo bias   22         32           47
total                              114        170          255
=================================  =========  ===========  ========

These are the figures before the reference took its share from VBN (conveyor-crossings.rst gives 100, 172 and 282 uA now). Typical is 20 uA above the 150 uA budget. The output stage carries most of it, because its
current sets both T and the bandwidth. A reference cut by a fifth (XRREF at 250 um, with Rin
and XCIN retuned) draws 144 uA at typical and meets the gain, flatness and saturation rows, but
the swing then settles 75 ns later (395 ns in conveyor_op at slow), so we kept the settling.

Start-up and power-down
-----------------------

In power-down the reference is open, PREF is at VDD, NREF and the cascode and class-AB lines
are at VSS, the output header XMOH is open and ZN is pulled to VSS, so ZP, VG and ZN rest at
VSS with no current through Rz. GNREF and the NMOS follower gates are held at VDD, within 0.2
to 0.6 V of their working level, and the PMOS follower gates sit at VSS, their working level.
The servo pair and its mirror hang from VDDO and have no supply. The conveyor draws 88 nA at
fast in power-down, half of it through XMRU, which holds GNREF at VDD.

On release the reference is up in a few ns, the replica pulls GNREF down, the output and the
servo come up within 100 ns, and VG's mean reaches VT. While SETTLE is high:

- XRFP and XRFN (about 20 kohm with their switches) shift the NMOS gate couplings to a 6 MHz
  corner, so the common level settles with a 25 ns time constant and the tone is passed
  rather than stored;
- XRLF shortens the servo filter to about 0.25 us and a second divider holds VT stiff against
  the filter current;
- the squarer holds its own gates, so VG's step from VSS is absorbed there.

When SETTLE falls the gate couplings return to 1.2 MHz and the servo filter to 1 us. The tone
held in the couplings differs from their new steady state by about 15% of the leg amplitude,
which VG shows as a 30 mV step in its mean that decays with the coupling time constant. The
swing stays within 2% of its final value from 320 ns after release (conveyor_op settle_ns at
slow), with SETTLE falling at 230 ns.

Flatness
--------

The output loop is a two-pole transimpedance stage, damped by Cf (XCFA and XCFB, 2 um x 2 um
MIMs) across Rza and Rzb. Cf and the output devices' Cgd make a pole with Rz near 300 MHz, and
XCIN (225 fF) across Rin puts a zero against it. In AC sweeps of the conveyor with the
squarer's input load (hand runs, schematic) the response stays within +0.38 and -0.27 dB of
its 25 MHz value from 10 to 150 MHz over the three corners, with its peak near 100 MHz at
slow. The low end loses 0.1 to 0.2 dB at 10 MHz to the gate couplings and the servo together.

Review findings
---------------

=====  ==========================================================  =================================================
case   fix as built                                                figure (signoff sim, schematic)
=====  ==========================================================  =================================================
C1     Rz at 21 kohm and Rin at 3.6 kohm, MIM Cf, XCIN across Rin  conveyor_gain.flat_db 0.20, 0.13 and 0.23 dB
C2     servo on the fold current, target VT = VDD / 2              conveyor_op.vg_dc 0.551, 0.573 and 0.624 V
C3     6 MHz fast-settle resistors while SETTLE is high            conveyor_op.settle_ns 320, 320 and 315 ns
C4     T of 17 to 25 from 21 to 66 uA in the output devices       conveyor_gain.g 2.57, 2.52 and 2.52
C5     series replica with the PMOS gate at VSS, no XREF           XMSR at 0.19 V, margin +85 mV at slow
C6     GNREF held at VDD in power-down, servo filter from VT       order as in Start-up above
C7     fold current 37 uA at slow, 1.7 times the 22 uA peak        conveyor_gain.lin_pct 0.84% at slow
C8     PMOS off in power-down at L = 0.25 um or more, sizes given  conveyor_op.ipd_na 88 nA at fast
=====  ==========================================================  =================================================

Figures are given for slow, typical and fast in that order. Over 20 mismatch samples at
typical (`signoff sim signoff/alkid.toml conveyor_gain --corner typical --samples 20`, with
XCIN at 13.25 um before its last trim) G spans 2.49 to 2.57 with a sigma of 0.019, 0.77%. In
pdrel at slow, with the sequencer's own SETTLE, VG's swing settles 386 ns after release.

Departures from the first plan
------------------------------

- The servo trims the current into AP through a PMOS mirror, not XMB. An NMOS pair driving
  XMB's diode ran out of headroom at fast, where its source sat above the diode's gate.
- Rza equals Rzb. The servo sets VG's mean, and the ratio alone left VG 40 to 60 mV below VDD
  / 2 with the fold balanced.
- The INN leg keeps its drains near the rails through power-down switches instead of dummy fold
  nodes. Its follower current is 10% above the INP leg's at slow, which raises G by about 1%.
- VG rests at VSS in power-down. The squarer holds its gates through SETTLE, which covers VG's
  rise to its working level.
