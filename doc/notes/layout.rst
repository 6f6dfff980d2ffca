ks_integrator1 layout notes
===========================

The cell is drawn by ``layout/ks_integrator1.py`` with klayout.db from plain layers, and ``make layout`` writes
build/layout/ks_integrator1.gds. Signoff builds nothing, so ``make signoff`` (and with it ``make check`` and CI)
runs ``make layout`` first, and the planted fault rebuilds the GDS with the same target.

.. image:: ../ks_integrator1_layout.png

Floorplan
---------

The cell is mirror-symmetric about the vertical axis of the capacitor array, with the p side on the left. From top
to bottom it holds these bands.

=========  ==========================================================================================================
band       contents
=========  ==========================================================================================================
array      48 MIM units of 11.03 um on a 12.8 um pitch, 8 columns by 6 rows, in a ring of 32 dummy units
GP         tracks of the pmos switch gates (S1B, I1B, DAPB, DANB, DBPB, DBNB, P1B, P2B, RSTB)
switches   pmos row, tracks of every switched net and plate, nmos row; summing-node switches on the axis
GN         tracks of the nmos switch gates, and the gates and drains of the input pair
pair       XIP1-4 and XIN1-4 as 32 fingers of 10/1 in their own n-well on tail
CB         tracks of tail, sump, nref, IB and vbn2
tail       XT1-8, XF1-5, XBP1-4 and XPB, 8/4 units in one row
loads      XLP1-2, XLN1-2 and XDL (8/20) in one row, XDE (4/16), and the cascodes XQP and XQN
CD         tracks of the load, cascode and sink terminals
sinks      XSP1-6, XSN1-6, XBN1-5, XNL and XNE, 4/16 units in one row, with XCP, XCN and XDN at its ends
CF         tracks of the sink sources
resistors  XRSP, XRB, XRL1-3 and XRSN as 85 um bars of res_high_po 0.35
=========  ==========================================================================================================

Device terminals reach the met3 tracks of the channel above or below their row on met2 stubs, and nets that join
several channels use met4 risers. The array's plates leave its lower edge on met4 and land on the switch tracks.
Rails are met1 over taps and meet a VSS spine on the left edge and a VDD spine on the right. The script stops with
a message if two wires of different nets come closer than their layer's spacing.

Matching
--------

The array is given as a character map in the script (capitals are the p side, lower case the n side). Each capacitor
has its units at (x, y) and (-x, -y) about the array centre, so every centroid lies there, and the n side mirrors
the p side about the axis. Cint1 fills the two centre columns. The columns beside them hold the DAC caps A and B and
two units of Cs1 each, the next ones four units of Cint1 and two of Cs1 each, and the outer columns the load XCL and
the CMFB caps XCCP, XCCN, XCRP and XCRN. Under each column the bottom plates run on met2 buses, shielded by the
plates, and the top plates on met4 buses over it. The dummies sit on one met3 frame tied to VSS, each with its top
plate shorted to the frame, so that LVS drops them. The summing-node switches XIP, XIN, XTP, XTN, XZP and XZN lie on
the axis under the array, and sump and sumn go from there straight down to the input pair's gates on risers 0.7 um
apart.

The input pair's fingers share drains in pairs, in the order ABBA four times, with a dummy finger on tail at each
end. Its A gates join a poly bar above the strip and its B gates one below. The tail row has ten islands of two
units around a shared VDD source, ordered so that the tail, feed and reference units share a centroid within a tenth
of a unit, with a dummy at each end. The sink row alternates XSP and XSN about XBN, with the replicas XNL and XNE
placed symmetrically and a dummy at each end, and the load row is a dummy, XLP, XLN, XDL, XLN, XLP and a dummy. The
resistor bars lie side by side between two dummy bars, XRSP and XRSN symmetric about the middle of the group.

Results
-------

All figures come from ``.ci/run`` on a clean clone of commit 3df0f7f, after the loads and replica were widened to
8/20 and XDE to 4/16 (see the OTA 1 notes). DRC is clean in the kit's manufacturing KLayout deck (sky130A_mr.drc, the
one that signoff runs) and in Magic's full rules, netgen matches the layout with circuits/ks_integrator1.sp and circuits/ks_ota1.sp, and the planted fault (one unit
of DAC cap A typed as B in the map) is caught by LVS. Neither deck holds the poly contacts to licon.8 (poly
enclosure of licon, 0.05 um) or licon.15 (npc enclosure, 0.1 um); ``make layout-rules`` takes those two rules from
the kit's full deck, sky130A.lydrc, and finds no marker in the layout that the script draws. Each resistor end is a
2.08 um head whose 0.19 by 2.0 um licon meets the body, with 0.08 um of poly and 0.175 um of npc beyond it.

==================================  ==========  ==========  ==========  ============
figure                              tt          slow        fast        limit
==================================  ==========  ==========  ==========  ============
loop1.phase_margin_deg (extracted)  85.4 deg    92.8 deg    84.7 deg    at least 60
ks_integrator1.area_um2             32,700                              none
==================================  ==========  ==========  ==========  ============

The area is well above the architecture's 10,000 to 12,500 um2, which was written for about 8.5 pF of MIM. The cell
now holds 48 units (12 pF with the load XCL), and with the dummy ring the array alone covers 128 by 103 um (about
13,150 um2). The pitch of 12.8 um is set by Magic's rule that a MIM lies 1.34 um from any metal3 that is not its own
plate. The channels under the array span its full width, and the load and pair bands are partly empty beside their
rows.

The extracted wiring on the nets that carried estimates in the schematic, read on the first drawing before the load row was widened, is below (build/extracted/
ks_integrator1.spice from ``signoff extract``, all capacitors on the net summed). The p and n sides agree within 4%
on these nets.

=========  ============  ===========
net        extracted     estimate
=========  ============  ===========
lsp, lsn   127 fF        80 fF
lap, lan   73 fF         40 fF
lbp, lbn   73 fF         40 fF
OUTP       326 fF        176 fF
rop, ron   39 fF         8 fF
sump       151 fF        none
=========  ============  ===========

Between sump and sumn lie 24 fF, mostly where the top-plate bus of one summing node crosses the units of the other
in the centre columns.

Rule and LVS failures met while drawing
---------------------------------------

- poly.2 (both decks) at the input pair. A gate bar 0.15 um from the strip came 0.02 um from the ends of the other
  bar's gates, which stop 0.13 um past the diffusion. Bars now lie 0.35 um from the strip.
- li.5 (both decks) at the ends of the tap strips, where the last licon met the end of the li. The li now reaches
  0.08 um past the outer licons.
- m4.3_a, and Magic's met4.2, met4.3 and met4.4a, at the dummy shorts in the ring's side columns. A sign error put
  the met4 pad beside its via3s instead of over them.
- Magic's capm.8 (MIM to via2 under 0.1 um) at every bottom-plate via2. Magic grows via2 by 0.04 um, so a via2
  0.12 um from the MIM counts as 0.08 um. The via2s moved out to 0.15 um and the plates grew to 11.87 um, which
  still leaves the 1.34 um that Magic's capm.11 wants to the next unit's MIM.
- Magic's diff/tap.8, diff/tap.9 and nwell.4 at XCN. The nsdm of the sink row stopped short of it, so its diffusion
  read as p+. The nsdm now covers it.
- Magic's LU.3 at the loads, whose lower ends lay 21 um from the n-tap under the tail row. An n-tap strip now runs
  under the loads.
- m2.4_a and Magic's met2.5 at the resistors' VSS strap, which ended on its via1 at the rail. It now runs past it.
- via3.1_b at the VSS spine, where the VSS track of CD and the upper rail of the sinks had their via3s at one
  height. The sink band moved down by 1 um.
- LVS: three res_high_po ends on nets of their own. The VSS strap on the right ends started at the lowest bar and
  missed the three above; it now starts at the top bar.
- LVS refused the ideal wire-load capacitors of the schematics. Once the layout matched they were deleted from
  circuits/ks_integrator1.sp and circuits/ks_ota1.sp, since the extraction replaces them.
