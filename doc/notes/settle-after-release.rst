Bias nodes late after power-down release
========================================

The settle_margin row holds READY + 200 ns, where the first judged window opens, against the
time at which VG's swing, VGN and VGP at the squarer, VBN, VBP and the DAC level are each inside
their band. At slow the pdrel deck read VGP at 976 ns, the DAC level at 922 ns and VGN at 816 ns
after release, against 430 ns.

Cause
-----

Block runs of the bias, VT, DAC, conveyor and squarer cells at slow showed three separate
delays.

- The VT loops slewed their pole nodes from the rails on one bias unit or less. rdn reached its
  level 250 ns after release and rdp 300 ns after release.
- The squarer's bias filter (20 kohm, 2.4 pF, then in alkid_top) charged only once the loops
  had arrived. When SETTLE fell, the gate couplings recovered from the tone phase stored by the
  settle switches, with their own 100 ns time constant, and that current ran through the filter
  resistor. It held VGN and VGP out of band for a further 200 to 400 ns.
- The DAC level loop started with XMA's mirror off. DA slewed down from VDD on the small level
  current, and once the start boost stopped, the last 5% of the level took two loop time
  constants at 1.8 MHz.

Fix
---

- The filters are now part of alkid_vtbias, which has the ports VGNF and VGPF for the squarer and
  SETTLE as its last port. VGN and VGP stay the loop nodes, and the DAC stays on VGN. The filter
  is 5 kohm and 9.6 pF. Its time constant and the share of the tone current that reaches the
  loops are unchanged, but the gate couplings' recovery current now moves VGNF and VGPF a quarter
  as much.
- Each VT loop has a start boost of the DAC's kind. Six replica copies at VGN (or VGP) against a
  fiftieth (a twenty-seventh) of a unit hold the boost on until the replicas are near their
  current. Three bias units then charge rdn, and one unit discharges rdp. The boosts are off in
  steady state and leave the loops' margins alone.
- While SETTLE is high, copies of XNF and XPF at their current density drive VGNF and VGPF from
  rdn and rdp, so the filters are near their level when SETTLE falls. The copies are off in
  power-down and after SETTLE.
- The DAC's level current is doubled to 2.4 uA on 63 kohm strings (4u wide rhigh), and XMA and
  XMQ are 2u wide, so XMA keeps the current density of the amplifier's load. XCC is 1.8 pF, and
  the start boost stops once XMQ carries about two fifths of the level current.
- pdrel reads the DAC level against the loop node VGNL, which is where the DAC takes its
  reference, and VGN and VGP at the filter outputs.

Two tries were dropped. Halving the RX and RG strings with XMA and the load devices both 2u wide
left a systematic offset that put the level 1.5% low, and iu_law_ratio fell to 0.897 at typical.
A quarter-unit pull on DA while the boost ran brought the mirror up early, but X fell back when
it stopped, and the level gained only 6 ns at slow.

The PMOS boost first used three copies against a thirteenth of a unit. At fast the detector sat
at balance, the boost stayed half on, VGP was 8.5 mV above the threshold and the PMOS loop showed
no crossover in the loops bench. Six copies and the weaker pull-down fixed both.

Results
-------

Schematic with the extracted core, `signoff sim signoff/alkid.toml pdrel --corner C -j 1`
(settling in ns after release):

========  ======  =====  =====  =====  =====  =========  ======  =======  ======
corner    READY   VGN    VGP    VBN    VBP    DAC level  VG      margin   before
========  ======  =====  =====  =====  =====  =========  ======  =======  ======
slow      230.4   255.2  345.2  250.6  297.6  359.4      422.0   +8.4     -545
typical   210.4   276.4  397.8  230.8  277.0  366.6      246.2   +12.6
fast      190.3   332.6  322.8  208.2  254.2  384.0      281.8   +6.3
========  ======  =====  =====  =====  =====  =========  ======  =======  ======

The slow corner is now set by VG's swing, which is the conveyor's.

Schematic, `signoff sim signoff/alkid.toml loops vtbias_dc dac --corner C -j 1`:

========  ==========  ==========  ============  ========  ========  ========  =========
corner    PM n (deg)  PM p (deg)  PM DAC (deg)  VGN (mV)  VGP (mV)  Iu / law  I8 (uA)
========  ==========  ==========  ============  ========  ========  ========  =========
slow      83.5        75.1        64.2          -0.56     +0.64     0.920     8.5
typical   74.9        73.9        72.2          -1.43     -0.62     0.923     10.8
fast      68.6        73.3        89.2          +0.02     +0.32     0.915     14.4
========  ==========  ==========  ============  ========  ========  ========  =========

The last column is the DAC's supply current at code 8 (idd8_ua), which the level current raises
by about 4 uA. The level shift at fast moved from -0.5% to -1.3% with the 63 kohm strings.

Costs
-----

- Two more 9.6 pF MIMs in place of the 2.4 pF ones, about 9600 um2 more area.
- In steady state, the detectors' pulls add about 0.3 uA to alkid_vtbias, which was already near
  52 uA against its 50 uA.
- The power-down current at fast (`signoff sim signoff/alkid.toml supply --corner fast`) rose
  from 0.676 to 0.724 uA. An operating point of the three blocks in power-down puts 31 nA in
  alkid_vtbias and 17 nA in alkid_dac. The largest shares are the stack of XNGS and XNG (7.5 nA),
  the boost inverter XQNIN (5.6 nA), XENM (5.2 nA), XPGS with XPG (4.3 nA) and XQPR (3.2 nA), and
  in the DAC the wider XMA and XMQ. Longer switch devices and a power-down state that leaves the
  inverter's PMOS off would remove most of it, but that change was not made or simulated.
