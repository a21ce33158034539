# MIM layers off the 5 nm grid

DRC reported mim_drw_Offgrid, metal5_drw_Offgrid and vmim_drw_Offgrid on bits 2 and 3. Their MIMs were placed by centre, and half of 1.245 or 1.535 um is not a multiple of 5 nm, so the PCell's shapes landed between grid points.

The MIM's lower left corner is now rounded to the 5 nm grid before it is placed. The centres then differ from each other by at most 2.5 nm.
