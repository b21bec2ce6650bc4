* sg13g2_stdcell.spice   stand-in of the kit's cells for the op check tests
