# Well ties of the Gm core drawn by hand

The kit's ntap1 PCell draws nBuLay under the tie, which a bulk CMOS block has
no use for, and the kit's notes on these machines give a 1 um minimum width
for it (NBL.a). Its ptap1 draws a short vertical tie.

Fix: the layout script draws every tie itself as a strip of Activ with one
row of contacts at 0.5 um, Metal1 to Metal3 over it, and pSD for the
substrate ties. A substrate tie runs the width of the core below and above
each NMOS row, so every N+ active lies well within the 20 um of rule LU.b, and
an NWell tie lies below, between and above the two PMOS rows (rule LU.a). The
ties are kept out of the rows' ThickGateOx by at least 1 um (TGO.b).
