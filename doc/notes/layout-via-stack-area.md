# Via stacks below minimum metal area

The first DRC run of oro_pair reported M2.d at the four Metal1 to Metal3 stacks (both bases and both tail taps on the resistors) and M4.d at the Metal3 to TopMetal1 stack on in. The kit's via_stack draws each inner metal only as large as its via needs, 0.29 by 0.2 um, against a minimum area of 0.144 um2.

We now place these stacks through a small step in layout/oro_pair.py that adds a 0.4 um square of every inner metal, which clears both rules.
