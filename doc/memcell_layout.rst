Memory core layout
==================

The memory core (`memcell`) is the one drawn leaf of the memory: the coarse memory
device M_c with its hold capacitor C_c, the fine pair with its tails and degeneration
resistor, the PMOS mirror that copies the fine correction into D, and the fine storage
capacitors C_f1 and C_f2. Everything else in the sink stays schematic. The GDS is written
by `layout/memcell.py` (`make layout`), and `layout/plot_memcell.py` draws the picture
below from it.

.. image:: memcell_layout.png

Floorplan
---------

The transistors sit in four rows stacked on the left, each inside its own guard ring,
with a routing channel between every two rows. From the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Order
   * - M_c
     - XMC, 20 fingers of 27 um, l = 1
     - one dummy unit of two fingers at each end
   * - mirror
     - XMF5 (A), XMF6 (B), XMF7 (C), 8 fingers of 3.75 um each
     - dummy, A B C C B A A B C C B A, dummy
   * - pair
     - XMF1 (A), XMF2 (B), 4 fingers of 2.5 um each
     - dummy, A B B A, dummy
   * - tails
     - XMF3 (A), XMF4 (B), 4 fingers of 1.5 um each, l = 2
     - dummy, A B B A, dummy

Every row is built from two-finger units (source, gate, drain, gate, source), so each
device gets its fingers in pairs and the order is symmetric about the middle of the row.
Units share one diffusion where their sources are on the same net. The pair's units each
get an island of their own instead, so every finger of XMF1 and XMF2 sits one source
strip (0.29 um) from a diffusion edge on one side and a drain strip, a gate and a source
strip from it on the other. When the two B units shared their middle source, XMF2 had two
fingers away from any edge and XMF1 none, which the kit model with sa and sb put at
5.6 mV of gate voltage between them (tt, in the design review of the drawn core).
Dummy units have gate, source and drain tied to the ring's supply, so LVS drops them. The
NMOS rows have p+ tap rings on VSS and the mirror an n+ ring in its n-well on VDD.
XRF1 is drawn as four res_high_po segments of 19.825 um in series above the stack.

C_c (30 by 30 um) is drawn over M_c, with its bottom plate on VSS, so it costs no area of
its own and shields M_c's wiring from the top plate. C_f1 and C_f2 are four units of
7.91 by 7.91 um each, in a two-column core with the pattern A B / B A / B A / A B, and a
ring of dummy units whose top plates are tied to the VSS bottom plate. Turned half round
with A and B swapped, the array and its metal 4 tracks are unchanged, so the two
capacitors see the same wiring inside the array.

`tests/test_layout.py` reads the built GDS back with `layout/matching.py`, traces the
MIM top plates and the gates to the GF1 and GF2 labels, and checks that the units of
C_f1 and C_f2 and the fingers of XMF1 and XMF2 share their centroids and that the gates
of the two devices sit at the same distances from their diffusion edges. LVS cannot see
any of this: a copy of the script in which every C_f1 unit sits above every C_f2 unit
(`tests/cases/memcell_fine_units_stacked.patch`) still matches, and the test shows it
18.8 um off centre.

Routing uses metal 1 for vertical strips out of the rows, metal 2 for the channel buses,
metal 3 for the trunks between channels (to the right of the stack) and metal 4 for the MIM
top plates. The row below a channel reaches only its lower buses and the row above only
its upper ones, so a net that both rows need (D, P1, P2, S1, S2) has a bus in each group,
and the two are joined on their trunk.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Label
     - Connects
   * - D
     - metal 2, second channel
     - M_c drain, XMF7 drain
   * - GC
     - metal 2, lowest channel
     - M_c gate, C_c top plate
   * - GF1, GF2
     - metal 3 trunks
     - fine pair gates, C_f1 and C_f2 top plates
   * - VBN
     - metal 2, top channel
     - tail gates
   * - VDD
     - metal 2, third channel
     - mirror sources and n-well ring
   * - VSS
     - metal 2, lowest channel
     - sources of M_c and the tails, guard rings, dummies, MIM bottom plates

Schematic as drawn
------------------

`cells/memcell.sp` follows the layout: XMF1 and XMF2 have nf=4, XMF3 and XMF4 nf=4,
XMF5 to XMF7 nf=8, and C_f1 and C_f2 are w=l=7.91 with m=4, which is 524.6 fF against
524.2 fF for one 16 by 16 um plate. Total widths and lengths are unchanged.

Results
-------

The figures come from the report of `signoff run signoff/memcell.toml --release`, which ends in
SIGNOFF PASS. The cell is 89.1 by 64.9 um, so memcell.area_um2 is 5787.2 um², and Magic
extracts 452.9 fF of wiring capacitance (memcell.wiring_fF). The largest parts are GC to VSS (136 fF, which adds to the
hold capacitance), GF1 and GF2 to VSS (50.4 and 52.3 fF), D to VSS (47 fF) and D to GC
(31 fF, between M_c's drain strips and its gates). DRC finds no error in the KLayout deck
or in Magic's full rules, and LVS matches 12 devices and 7 ports.

The row hold_step runs `benches/memcell_hold.sp` on the extracted cell. A voltage source
holds D where 750 uA flows from it into D while a bench nfet_01v8 switch (2/0.15 um)
diode-connects M_c. The switch then opens, and the current from the source after the
step is compared with the sample:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held-current step
     - Limit
   * - tt
     - -0.41 %
     - -1 to 1 %
   * - ss_cold
     - -0.30 %
     - -1 to 1 %
   * - ff_hot
     - -0.51 %
     - -1 to 1 %

The planted fault `fine_track` (`tests/cases/memcell_fine_track.patch`) gives the
right-hand track of the fine array to C_f2, which moves two C_f1 units onto GF2. LVS
reports C_f1 at half and C_f2 at one and a half times the schematic's area.

Resizing
--------

Finger count and width of M_c, the C_c unit and grid, and the fine unit and count are set
at the top of `layout/memcell.py`. A MIM plate is at most 30 um on a side, so a larger
C_c needs more units (CC_GRID) and m in the schematic. M_c's fingers must stay under about
29 um, because LU.2 wants every n-diffusion within 15 um of a p+ tap and the ring is the
only tap. After a change, update `cells/memcell.sp` and rerun
`signoff extract signoff/memcell.toml`, which matches the layout in seconds.
