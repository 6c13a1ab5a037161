* Canlume oscillator range at the Vctrl window ends
* Written by bench/osc_deck.py; change the writer and rerun it.
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_vco.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options trtol=3

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* Vctrl through 1 kohm, stepped as each point's code 0 starts
vctrl_source vctrl_drive 0 pwl(0.0000n 0.45 381.1382n 0.45 382.1382n 0.75)
rctrl vctrl_drive vctrl 1k

* band code through kit inverters, held at 0 while Vctrl settles
vbit0 bit0_in 0 pwl(0.0000n {vdd} 95.7720n {vdd} 95.8720n 0 108.3029n 0
+ 108.4029n {vdd} 120.5928n {vdd} 120.6928n 0 132.6416n 0
+ 132.7416n {vdd} 144.4494n {vdd} 144.5494n 0 156.0161n 0
+ 156.1161n {vdd} 167.3417n {vdd} 167.4417n 0 178.4263n 0
+ 178.5263n {vdd} 192.2698n {vdd} 192.3698n 0 202.8723n 0
+ 202.9723n {vdd} 213.2337n {vdd} 213.3337n 0 223.3540n 0
+ 223.4540n {vdd} 233.2333n {vdd} 233.3333n 0 242.8715n 0
+ 242.9715n {vdd} 252.2687n {vdd} 252.3687n 0 261.4248n 0
+ 261.5248n {vdd} 273.3398n {vdd} 273.4398n 0 282.0138n 0
+ 282.1138n {vdd} 290.4467n {vdd} 290.5467n 0 298.6386n 0
+ 298.7386n {vdd} 306.5894n {vdd} 306.6894n 0 314.2991n 0
+ 314.3991n {vdd} 321.7678n {vdd} 321.8678n 0 328.9954n 0
+ 329.0954n {vdd} 338.9820n {vdd} 339.0820n 0 345.7275n 0
+ 345.8275n {vdd} 352.2319n {vdd} 352.3319n 0 358.4953n 0
+ 358.5953n {vdd} 364.5176n {vdd} 364.6176n 0 370.2989n 0
+ 370.3989n {vdd} 375.8391n {vdd} 375.9391n 0 381.1382n 0
+ 381.2382n {vdd} 594.9868n {vdd} 595.0868n 0 605.6386n 0
+ 605.7386n {vdd} 616.0936n {vdd} 616.1936n 0 626.3518n 0
+ 626.4518n {vdd} 636.4133n {vdd} 636.5133n 0 646.2779n 0
+ 646.3779n {vdd} 655.9458n {vdd} 656.0458n 0 665.4169n 0
+ 665.5169n {vdd} 677.6912n {vdd} 677.7912n 0 686.7687n 0
+ 686.8687n {vdd} 695.6494n {vdd} 695.7494n 0 704.3334n 0
+ 704.4334n {vdd} 712.8205n {vdd} 712.9205n 0 721.1109n 0
+ 721.2109n {vdd} 729.2045n {vdd} 729.3045n 0 737.1013n 0
+ 737.2013n {vdd} 747.8014n {vdd} 747.9014n 0 755.3046n 0
+ 755.4046n {vdd} 762.6111n {vdd} 762.7111n 0 769.7208n 0
+ 769.8208n {vdd} 776.6337n {vdd} 776.7337n 0 783.3498n 0
+ 783.4498n {vdd} 789.8691n {vdd} 789.9691n 0 796.1917n 0
+ 796.2917n {vdd} 805.3174n {vdd} 805.4174n 0 811.2464n 0
+ 811.3464n {vdd} 816.9786n {vdd} 817.0786n 0 822.5140n 0
+ 822.6140n {vdd} 827.8526n {vdd} 827.9526n 0 832.9945n 0
+ 833.0945n {vdd} 837.9395n {vdd} 838.0395n 0)
vbit1 bit1_in 0 pwl(0.0000n {vdd} 108.3029n {vdd} 108.4029n 0 132.6416n 0
+ 132.7416n {vdd} 156.0161n {vdd} 156.1161n 0 178.4263n 0
+ 178.5263n {vdd} 202.8723n {vdd} 202.9723n 0 223.3540n 0
+ 223.4540n {vdd} 242.8715n {vdd} 242.9715n 0 261.4248n 0
+ 261.5248n {vdd} 282.0138n {vdd} 282.1138n 0 298.6386n 0
+ 298.7386n {vdd} 314.2991n {vdd} 314.3991n 0 328.9954n 0
+ 329.0954n {vdd} 345.7275n {vdd} 345.8275n 0 358.4953n 0
+ 358.5953n {vdd} 370.2989n {vdd} 370.3989n 0 381.1382n 0
+ 381.2382n {vdd} 605.6386n {vdd} 605.7386n 0 626.3518n 0
+ 626.4518n {vdd} 646.2779n {vdd} 646.3779n 0 665.4169n 0
+ 665.5169n {vdd} 686.7687n {vdd} 686.8687n 0 704.3334n 0
+ 704.4334n {vdd} 721.1109n {vdd} 721.2109n 0 737.1013n 0
+ 737.2013n {vdd} 755.3046n {vdd} 755.4046n 0 769.7208n 0
+ 769.8208n {vdd} 783.3498n {vdd} 783.4498n 0 796.1917n 0
+ 796.2917n {vdd} 811.2464n {vdd} 811.3464n 0 822.5140n 0
+ 822.6140n {vdd} 832.9945n {vdd} 833.0945n 0)
vbit2 bit2_in 0 pwl(0.0000n {vdd} 132.6416n {vdd} 132.7416n 0 178.4263n 0
+ 178.5263n {vdd} 223.3540n {vdd} 223.4540n 0 261.4248n 0
+ 261.5248n {vdd} 298.6386n {vdd} 298.7386n 0 328.9954n 0
+ 329.0954n {vdd} 358.4953n {vdd} 358.5953n 0 381.1382n 0
+ 381.2382n {vdd} 626.3518n {vdd} 626.4518n 0 665.4169n 0
+ 665.5169n {vdd} 704.3334n {vdd} 704.4334n 0 737.1013n 0
+ 737.2013n {vdd} 769.7208n {vdd} 769.8208n 0 796.1917n 0
+ 796.2917n {vdd} 822.5140n {vdd} 822.6140n 0)
vbit3 bit3_in 0 pwl(0.0000n {vdd} 178.4263n {vdd} 178.5263n 0 261.4248n 0
+ 261.5248n {vdd} 328.9954n {vdd} 329.0954n 0 381.1382n 0
+ 381.2382n {vdd} 665.4169n {vdd} 665.5169n 0 737.1013n 0
+ 737.2013n {vdd} 796.1917n {vdd} 796.2917n 0)
vbit4 bit4_in 0 pwl(0.0000n {vdd} 261.4248n {vdd} 261.5248n 0 381.1382n 0
+ 381.2382n {vdd} 737.1013n {vdd} 737.2013n 0)
xbit0 band0 bit0_in vdd 0 sg13g2_inv_1
xbit1 band1 bit1_in vdd 0 sg13g2_inv_1
xbit2 band2 bit2_in vdd 0 sg13g2_inv_1
xbit3 band3 bit3_in vdd 0 sg13g2_inv_1
xbit4 band4 bit4_in vdd 0 sg13g2_inv_1

* window marker, above 0.5 where a code is measured
vwindow window 0 pwl(0.0000n 0 84.7500n 0 85.2500n 1 95.2220n 1
+ 95.7220n 0 97.5220n 0 98.0220n 1 107.7529n 1
+ 108.2529n 0 110.0529n 0 110.5529n 1 120.0428n 1
+ 120.5428n 0 122.3428n 0 122.8428n 1 132.0916n 1
+ 132.5916n 0 134.3916n 0 134.8916n 1 143.8994n 1
+ 144.3994n 0 146.1994n 0 146.6994n 1 155.4661n 1
+ 155.9661n 0 157.7661n 0 158.2661n 1 166.7917n 1
+ 167.2917n 0 169.0917n 0 169.5917n 1 177.8763n 1
+ 178.3763n 0 183.1763n 0 183.6763n 1 191.7198n 1
+ 192.2198n 0 194.0198n 0 194.5198n 1 202.3223n 1
+ 202.8223n 0 204.6223n 0 205.1223n 1 212.6837n 1
+ 213.1837n 0 214.9837n 0 215.4837n 1 222.8040n 1
+ 223.3040n 0 225.1040n 0 225.6040n 1 232.6833n 1
+ 233.1833n 0 234.9833n 0 235.4833n 1 242.3215n 1
+ 242.8215n 0 244.6215n 0 245.1215n 1 251.7187n 1
+ 252.2187n 0 254.0187n 0 254.5187n 1 260.8748n 1
+ 261.3748n 0 266.1748n 0 266.6748n 1 272.7898n 1
+ 273.2898n 0 275.0898n 0 275.5898n 1 281.4638n 1
+ 281.9638n 0 283.7638n 0 284.2638n 1 289.8967n 1
+ 290.3967n 0 292.1967n 0 292.6967n 1 298.0886n 1
+ 298.5886n 0 300.3886n 0 300.8886n 1 306.0394n 1
+ 306.5394n 0 308.3394n 0 308.8394n 1 313.7491n 1
+ 314.2491n 0 316.0491n 0 316.5491n 1 321.2178n 1
+ 321.7178n 0 323.5178n 0 324.0178n 1 328.4454n 1
+ 328.9454n 0 333.7454n 0 334.2454n 1 338.4320n 1
+ 338.9320n 0 340.7320n 0 341.2320n 1 345.1775n 1
+ 345.6775n 0 347.4775n 0 347.9775n 1 351.6819n 1
+ 352.1819n 0 353.9819n 0 354.4819n 1 357.9453n 1
+ 358.4453n 0 360.2453n 0 360.7453n 1 363.9676n 1
+ 364.4676n 0 366.2676n 0 366.7676n 1 369.7489n 1
+ 370.2489n 0 372.0489n 0 372.5489n 1 375.2891n 1
+ 375.7891n 0 377.5891n 0 378.0891n 1 380.5882n 1
+ 381.0882n 0 585.8882n 0 586.3882n 1 594.4368n 1
+ 594.9368n 0 596.7368n 0 597.2368n 1 605.0886n 1
+ 605.5886n 0 607.3886n 0 607.8886n 1 615.5436n 1
+ 616.0436n 0 617.8436n 0 618.3436n 1 625.8018n 1
+ 626.3018n 0 628.1018n 0 628.6018n 1 635.8633n 1
+ 636.3633n 0 638.1633n 0 638.6633n 1 645.7279n 1
+ 646.2279n 0 648.0279n 0 648.5279n 1 655.3958n 1
+ 655.8958n 0 657.6958n 0 658.1958n 1 664.8669n 1
+ 665.3669n 0 670.1669n 0 670.6669n 1 677.1412n 1
+ 677.6412n 0 679.4412n 0 679.9412n 1 686.2187n 1
+ 686.7187n 0 688.5187n 0 689.0187n 1 695.0994n 1
+ 695.5994n 0 697.3994n 0 697.8994n 1 703.7834n 1
+ 704.2834n 0 706.0834n 0 706.5834n 1 712.2705n 1
+ 712.7705n 0 714.5705n 0 715.0705n 1 720.5609n 1
+ 721.0609n 0 722.8609n 0 723.3609n 1 728.6545n 1
+ 729.1545n 0 730.9545n 0 731.4545n 1 736.5513n 1
+ 737.0513n 0 741.8513n 0 742.3513n 1 747.2514n 1
+ 747.7514n 0 749.5514n 0 750.0514n 1 754.7546n 1
+ 755.2546n 0 757.0546n 0 757.5546n 1 762.0611n 1
+ 762.5611n 0 764.3611n 0 764.8611n 1 769.1708n 1
+ 769.6708n 0 771.4708n 0 771.9708n 1 776.0837n 1
+ 776.5837n 0 778.3837n 0 778.8837n 1 782.7998n 1
+ 783.2998n 0 785.0998n 0 785.5998n 1 789.3191n 1
+ 789.8191n 0 791.6191n 0 792.1191n 1 795.6417n 1
+ 796.1417n 0 800.9417n 0 801.4417n 1 804.7674n 1
+ 805.2674n 0 807.0674n 0 807.5674n 1 810.6964n 1
+ 811.1964n 0 812.9964n 0 813.4964n 1 816.4286n 1
+ 816.9286n 0 818.7286n 0 819.2286n 1 821.9640n 1
+ 822.4640n 0 824.2640n 0 824.7640n 1 827.3026n 1
+ 827.8026n 0 829.6026n 0 830.1026n 1 832.4445n 1
+ 832.9445n 0 834.7445n 0 835.2445n 1 837.3895n 1
+ 837.8895n 0 839.6895n 0 840.1895n 1 842.1378n 1
+ 842.6378n 0)

* oscillator with the divider and clock gate as its load
* Tie settle low from the start, so the operating point already holds the filtered fixed current at rest.
vvco vdd_vco 0 {vdd}
xvco vdd_vco 0 pd 0 vctrl ib_osc ib_amp band4 band3 band2 band1 band0 osc canlume_vco
cload osc 0 15f

* start the ring from a defined state
.ic v(xvco.ring1)=0

.control
set wr_singlescale
set wr_vecnames
save v(osc) v(window) vvco#branch v(vctrl) v(band0) v(band1) v(band2) v(band3) v(band4)
echo "running 64 segments"
tran 40p 842.7n 0 40p
wrdata osc_wave.txt v(osc) v(window) i(vvco) v(vctrl) v(band0) v(band1) v(band2) v(band3) v(band4)
echo "segments written to osc_wave.txt"
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print('cpu_s', '=', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
