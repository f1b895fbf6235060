# OTA gain at 95 C and the NMOS output resistance

In weak inversion the kit's LV NMOS has a drain conductance of about 1/V times its current at L=1 um (0.5/V at L=4 um), against about 0.1/V for the PMOS. With the input pair's drains on the folding nodes, that conductance set the PMOS-side output resistance, and the DC gain at ss_cold and 95 C fell to 53 to 58 dB at 0.75 V out. We placed NMOS cascodes on the input pair drains. Their gate bias rides on the tail node (a diode-connected cascode finger on 60 kOhm, fed 2 uA), so the pair keeps about 0.13 V of drain-source voltage whatever the input threshold does across corners. The gain is now 66.4 dB or more over 0.35 to 0.75 V out at every corner and both temperatures (ota_gain testbench, schematic), with the least at ss_cold, 95 C and 0.75 V out.
