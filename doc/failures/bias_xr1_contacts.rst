Bias resistor xr1 high when drawn as stripes in series
======================================================

Seen in the ``startup`` bench on the first extraction of the bias cell: with xr1 drawn as eight
5.5 um stripes of res_high_po_1p41 in series, the running current at tt_1v80_27 was 6.1 uA.

Cause. The kit's res_high_po_1p41 model adds a contact resistance of about 255 Ohm to every device,
and Magic extracts each stripe as a device of its own. Eight stripes added 1.8 kOhm to the 10.4 kOhm
of xr1, and the beta multiplier's current falls with the square of its resistor.

Fix. xr1 is drawn as one folded resistor: six stripes joined by poly bridges, which Magic extracts as a
single device with one pair of contacts. Magic counts each bridge as one pitch of length, so the
stripes are sized for an extracted l of 43.96 um. The running current at tt_1v80_27 is now 7.8 uA.

The rest of the difference from the schematic's 8.7 uA comes from the finger widths. The drawn
xm2 is four 4 um fingers and the mirror devices are 8 um fingers, which fall in other bins of the
kit's models than the 16 um devices of the schematic. The schematic with the same fingers gives
7.8 uA as well.

Since the drawn cell's 7.8 uA sat 10 % under the schematic's 8.7 uA, xr1 was shortened from 44 to
42.5 um, which centres the drawn cell's 5.5 to 13.2 uA over the corners in its 5 to 15 uA window
again (8.2 uA at tt_1v80_27).
