# Gm core layout

The Gm core (`gm_core`) is drawn by `layout/gm_core.py` from the kit's PCells,
and `make layout` writes `build/gds/gm_core.gds`. The cell is 115.4 um by
103.6 um (11,958 um2). Every device sits in one of six rows with its gate
along the vertical axis, so every channel carries current in the same
direction. Each row has its gate tracks on Metal3 below it and its source and
drain tracks on Metal3 above it, each terminal reaches its track by a straight
Metal2 drop, and a net that spans rows runs on a vertical Metal4 trunk to the
left of the rows. The trunks are in a fixed order from the rows outwards: the
switch controls, VDDA, the signal nets, VSS, g_return, the plate and g, so
that VDDA shields every signal from the control edges, and each output net
(xp, steer1, d1) has the same kind of neighbour as its partner (xn, steer2,
d2). The offset capacitor lies left of the trunks, its top plate
brought out on TopMetal1 to the gate trunk and its bottom plate on Metal5 to
the plate trunk.

![Gm core layout](gm_core.png)

## Rows

The rows are listed from the bottom. In the orders, each letter is one
finger, drawn as its own device, and D is a dummy with every terminal on the
row's supply.

| Row | Devices | Order |
|---|---|---|
| bias mirror | xcm_tail (C), xtail (T, four 4 um fingers), xbias (B) | D C T T B T T D |
| input pair | xin (A) and xref (B), two 4 um fingers each | D A B B A D |
| common-mode sense | xsense_p (P), xsense_rp (R), xsense_rn (S), xsense_n (N) | D P R S N D |
| NMOS switches | plate, auto-zero, output gate, sign select, parking, xbias_off | signal order |
| PMOS switches | the PMOS halves in the same order, xload_off | signal order |
| loads | xload1 (A) and xload2 (B), eight 0.5 um fingers each, xload_ref (Q) | D ABBAABBA Q ABBAABBA D |

The tail fingers lie symmetric about the bias diode, the two halves of the
input pair and of each sense pair share one centroid, and the two loads and
their reference share the centroid of the load row.

## Ties and wells

A substrate tie (Activ in pSD with a row of contacts) runs the width of the
core below and above each NMOS row, and NWell ties lie below, between and
above the two PMOS rows, which share one NWell on VDDA. Every NMOS body is on
VSS and every PMOS body on VDDA, as in the schematic. Each row is covered by
one ThickGateOx shape, and the PMOS rows by one pSD shape.

## Ports

Every port is labelled on Metal3 in the top cell (texts on 30/25), on the
lowest track of its net. The wrapper `gm` joins g_return to g and pcm_load to
pcm outside the core.

## Verification

`signoff run signoff/gm.toml` runs DRC, LVS, extraction, the transconductance
row at the three corners of that configuration and the planted load-finger
fault. `doc/gm_core.png` is made by `make layout-image`.
