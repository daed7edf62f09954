Conveyor: folded class-AB stage with a transimpedance output
============================================================

Each input leg drives a complementary source-follower pair (MNP and MPP for INP, MNN and MPN
for INN) whose gates take the leg through their own MIM (1.5 pF) and are biased through rppd
resistors from one-VGS replicas. The X nodes carry Rin between them. The follower drains of
the INP leg are folded into common-gate devices (MCP, MCN) that are fed near the rails by the
sources MA and MB, so each follower only needs its own VDSAT above X. The folded currents
are summed at the gates ZP and ZN of a class-AB push-pull output (MOP, MON) with a floating
class-AB control (MFP, MFN) between them. Rz (Rza and Rzb in parallel) returns from VG to ZP
and ZN, so the output stage forces the folded current through Rz. The INN leg drains go to the
rails. No current mirror sits in the signal path.

::

    INP -||- GNP  MNP: drain AP, source XP        AP -- MCP (gate VCP) --> ZP --+-- MOP (VDD)
    INP -||- GPP  MPP: drain BP, source XP        BP -- MCN (gate VCN) --> ZN --+-- MON (VSS)
    INN -||- GNN, GPN  MNN, MPN: drains at rails, source XN            MFP, MFN between ZP and ZN
    XP -- Rin -- XN       MA: VDD to AP        MB: BP to VSS           ZP -- Rza -- VG -- Rzb -- ZN

Why this and not mirrors
------------------------

In weak inversion at -40 C the kit's devices have a soft knee (an L = 1 um PMOS carries 83 to
91% of its 0.6 V current at 0.11 V) and an NMOS at L = 2 um loses 13% from 0.6 V to 0.3 V.
A common-gate output into Rz compresses 6% at 0.34 V peak at slow, because it stacks two such
devices at each rail. Mirrored push-pull outputs reach the rails but carry their mismatch
(about 3% in G for weak-inversion mirrors of a few um2) and their output conductance (18% of G
at L = 1 um) straight into G. The transimpedance loop keeps a single device at each rail and
takes the knee and the output conductance out of G.

Headroom at ss, 1.14 V, -40 C
-----------------------------

Figures are from DC sweeps of single devices at their planned density. XREF is a divider tap
at 0.51 VDD (0.585 V).

=====================  =====================================================  =========
branch                 sum                                                    margin
=====================  =====================================================  =========
NMOS replica           VSD source 0.10 + VGS MRN 0.42 (VSB 0.58) + XREF       +30 mV
PMOS replica           XREF - VSG MRP 0.46 (bulk at source) - VDS sink 0.10   +25 mV
INP follower leg       AP = 1.14 - VSD MA 0.15, MNP at XP + 0.09 swing        +0.22 V
fold to output         AP 0.99 - ZP 0.63 on MCP, ZN 0.41 - BP 0.15 on MCN     +0.16 V
floating control       ZP - ZN = 1.14 - VSG MOP 0.49 - VGS MON 0.41 = 0.24    +0.13 V
MOP and MFP replicas   VSG 0.49 + VSG 0.49 + VDS sink 0.10                    +60 mV
MON and MFN replicas   VGS 0.41 + VGS 0.47 (VSB 0.41) + VSD source 0.10       +0.16 V
output                 VG from 0.10 to 1.04 V, one device at each rail        in loop
=====================  =====================================================  =========

Gain
----

    G = kc Rz / (Rin + RsP + RsN) T / (1 + T),   Rz = Rza || Rzb

kc = Cc / (Cc + Cg) is the coupling loss (about 0.97), RsP and RsN are the follower pairs'
output resistances 1 / (gmn + gmbn + gmp), and T is the output loop gain, gm of MOP and MON
times their parallel output resistance (about 40). Rz is near 20 kohm and Rin near 6.4 kohm,
both rppd. The followers run in weak inversion, so Rs is proportional to n UT / Iq. Their
current comes from a local reference, a PMOS diode and rppd resistor, which gives
Iq = (VDD - VSG) / Rref. That current rises 1.5 times from slow to fast, close to the 1.54
ratio of absolute temperature, so Rs / Rin stays within 3% over the corners where the bias
lines (2.5 times) would move it by 25%. Rs is 15 to 20% of the sum, so G holds within about
2%. VBN and VBP stay as ports and are not used inside. The squarer's bias resistors load VG
but not G, because the output is driven from a low impedance.

Bias currents
-------------

================================  ==========  ===========
branch                            slow (uA)   typical (uA)
================================  ==========  ===========
reference and lines               5           6.5
follower replicas and XREF        7.5         9
INP leg (MA)                      37          48
INN leg                           20          26
output stage, quiescent           22          29
output and cascode bias           8           10
total                             100         about 130
================================  ==========  ===========

Start-up and power-down
-----------------------

The reference has no loop and is up in a few ns. While SETTLE is high, transmission gates tie
each follower gate to its replica, and eight more copies of each replica with their own
sources are switched in. They charge the four couplings (about 3 pC per replica) in about
60 ns at the same current density, so the level does not step when SETTLE falls. The output
stage is DC coupled and settles with its own loop. In power-down the reference branch is
open, every PMOS gate is pulled to VDD and every NMOS gate to VSS, the dividers are open and
VG is pulled to VSS. Every path from VDD to VSS has an off PMOS in it, because an off NMOS
leaks 18 nA/um at ff, 1.32 V, 85 C.

Flatness
--------

The output loop is a two-pole transimpedance stage, f0 = sqrt(gm2 / (Rz CL CZ)) / 2 pi, near
450 MHz with gm2 = 1.5 mS, CL = 100 fF (squarer MIMs in series with T1 and T2, wire, drains)
and CZ = 90 fF. Cf across Rz sets Q near 0.75, which keeps the response within 0.1 dB to
150 MHz and within 0.5 dB for Q between 0.6 and 0.9. The X nodes (Rs against about 60 fF)
and the fold nodes (1/gm of MCP and MCN against 50 fF) sit above 1 GHz. The gate high-pass at
1.5 MHz costs 0.1 dB at 10 MHz.
