# TopMetal1 sliver at the null capacitor

## Failure

After the null capacitor grew from a 5.05 um to a 5.3 um square, DRC reported two TM1.a errors (TopMetal1 narrower than 1.64 um) at (1.085, -19.515) in oro_pair.

## Cause

The kit's cmim PCell draws its top plate as a 5.04 um square centred on the MIM whatever the MIM's size. At 5.05 um the plate reached the MIM's edge, but at 5.3 um it stops 0.13 um inside it, so the sheet that joins Cbal's top plate overlapped the null capacitor's top plate by only 0.17 um, and the joint left a narrow neck.

## Fix

The joining sheet starts at x = -0.5 um, well over the null capacitor's top plate, so the two merge into one wide shape.
