* Canlume oscillator tuning range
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
vctrl_source vctrl_drive 0 pwl(0.0000n 0.3 408.4600n 0.3 409.4600n 0.45 829.5982n 0.45
+ 830.5982n 0.525 1199.2581n 0.525 1200.2581n 0.6 1558.6003n 0.6
+ 1559.6003n 0.675 1908.6181n 0.675 1909.6181n 0.75 2250.1677n 0.75
+ 2251.1677n 0.825)
rctrl vctrl_drive vctrl 1k

* band code through kit inverters, held at 0 while Vctrl settles
vbit0 bit0_in 0 pwl(0.0000n {vdd} 97.0994n {vdd} 97.1994n 0 110.9273n 0
+ 111.0273n {vdd} 124.4835n {vdd} 124.5835n 0 137.7680n 0
+ 137.8680n {vdd} 150.7810n {vdd} 150.8810n 0 163.5224n 0
+ 163.6224n {vdd} 175.9921n {vdd} 176.0921n 0 188.1902n 0
+ 188.2902n {vdd} 203.1167n {vdd} 203.2167n 0 214.7716n 0
+ 214.8716n {vdd} 226.1549n {vdd} 226.2549n 0 237.2665n 0
+ 237.3665n {vdd} 248.1066n {vdd} 248.2066n 0 258.6750n 0
+ 258.7750n {vdd} 268.9718n {vdd} 269.0718n 0 278.9970n 0
+ 279.0970n {vdd} 291.7505n {vdd} 291.8505n 0 301.2325n 0
+ 301.3325n {vdd} 310.4428n {vdd} 310.5428n 0 319.3815n 0
+ 319.4815n {vdd} 328.0486n {vdd} 328.1486n 0 336.4441n 0
+ 336.5441n {vdd} 344.5680n {vdd} 344.6680n 0 352.4202n 0
+ 352.5202n {vdd} 363.0008n {vdd} 363.1008n 0 370.3099n 0
+ 370.4099n {vdd} 377.3473n {vdd} 377.4473n 0 384.1130n 0
+ 384.2130n {vdd} 390.6072n {vdd} 390.7072n 0 396.8297n 0
+ 396.9297n {vdd} 402.7807n {vdd} 402.8807n 0 408.4600n 0
+ 408.5600n {vdd} 544.2320n {vdd} 544.3320n 0 556.7629n 0
+ 556.8629n {vdd} 569.0528n {vdd} 569.1528n 0 581.1016n 0
+ 581.2016n {vdd} 592.9094n {vdd} 593.0094n 0 604.4761n 0
+ 604.5761n {vdd} 615.8017n {vdd} 615.9017n 0 626.8863n 0
+ 626.9863n {vdd} 640.7298n {vdd} 640.8298n 0 651.3323n 0
+ 651.4323n {vdd} 661.6937n {vdd} 661.7937n 0 671.8140n 0
+ 671.9140n {vdd} 681.6933n {vdd} 681.7933n 0 691.3315n 0
+ 691.4315n {vdd} 700.7287n {vdd} 700.8287n 0 709.8848n 0
+ 709.9848n {vdd} 721.7998n {vdd} 721.8998n 0 730.4738n 0
+ 730.5738n {vdd} 738.9067n {vdd} 739.0067n 0 747.0986n 0
+ 747.1986n {vdd} 755.0494n {vdd} 755.1494n 0 762.7591n 0
+ 762.8591n {vdd} 770.2278n {vdd} 770.3278n 0 777.4554n 0
+ 777.5554n {vdd} 787.4420n {vdd} 787.5420n 0 794.1875n 0
+ 794.2875n {vdd} 800.6919n {vdd} 800.7919n 0 806.9553n 0
+ 807.0553n {vdd} 812.9776n {vdd} 813.0776n 0 818.7589n 0
+ 818.8589n {vdd} 824.2991n {vdd} 824.3991n 0 829.5982n 0
+ 829.6982n {vdd} 924.8125n {vdd} 924.9125n 0 936.7986n 0
+ 936.8986n {vdd} 948.5565n {vdd} 948.6565n 0 960.0862n 0
+ 960.1862n {vdd} 971.3876n {vdd} 971.4876n 0 982.4608n 0
+ 982.5608n {vdd} 993.3058n {vdd} 993.4058n 0 1003.9226n 0
+ 1004.0226n {vdd} 1017.3111n {vdd} 1017.4111n 0 1027.4714n 0
+ 1027.5714n {vdd} 1037.4035n {vdd} 1037.5035n 0 1047.1074n 0
+ 1047.2074n {vdd} 1056.5830n {vdd} 1056.6830n 0 1065.8305n 0
+ 1065.9305n {vdd} 1074.8497n {vdd} 1074.9497n 0 1083.6406n 0
+ 1083.7406n {vdd} 1095.2034n {vdd} 1095.3034n 0 1103.5379n 0
+ 1103.6379n {vdd} 1111.6443n {vdd} 1111.7443n 0 1119.5223n 0
+ 1119.6223n {vdd} 1127.1722n {vdd} 1127.2722n 0 1134.5939n 0
+ 1134.6939n {vdd} 1141.7873n {vdd} 1141.8873n 0 1148.7525n 0
+ 1148.8525n {vdd} 1158.4895n {vdd} 1158.5895n 0 1164.9982n 0
+ 1165.0982n {vdd} 1171.2788n {vdd} 1171.3788n 0 1177.3311n 0
+ 1177.4311n {vdd} 1183.1552n {vdd} 1183.2552n 0 1188.7510n 0
+ 1188.8510n {vdd} 1194.1187n {vdd} 1194.2187n 0 1199.2581n 0
+ 1199.3581n {vdd} 1293.9711n {vdd} 1294.0711n 0 1305.4675n 0
+ 1305.5675n {vdd} 1316.7472n {vdd} 1316.8472n 0 1327.8101n 0
+ 1327.9101n {vdd} 1338.6564n {vdd} 1338.7564n 0 1349.2861n 0
+ 1349.3861n {vdd} 1359.6990n {vdd} 1359.7990n 0 1369.8952n 0
+ 1369.9952n {vdd} 1382.8748n {vdd} 1382.9748n 0 1392.6377n 0
+ 1392.7377n {vdd} 1402.1839n {vdd} 1402.2839n 0 1411.5134n 0
+ 1411.6134n {vdd} 1420.6263n {vdd} 1420.7263n 0 1429.5224n 0
+ 1429.6224n {vdd} 1438.2019n {vdd} 1438.3019n 0 1446.6647n 0
+ 1446.7647n {vdd} 1457.9108n {vdd} 1458.0108n 0 1465.9402n 0
+ 1466.0402n {vdd} 1473.7529n {vdd} 1473.8529n 0 1481.3490n 0
+ 1481.4490n {vdd} 1488.7283n {vdd} 1488.8283n 0 1495.8910n 0
+ 1495.9910n {vdd} 1502.8370n {vdd} 1502.9370n 0 1509.5664n 0
+ 1509.6664n {vdd} 1519.0790n {vdd} 1519.1790n 0 1525.3750n 0
+ 1525.4750n {vdd} 1531.4542n {vdd} 1531.5542n 0 1537.3168n 0
+ 1537.4168n {vdd} 1542.9627n {vdd} 1543.0627n 0 1548.3919n 0
+ 1548.4919n {vdd} 1553.6045n {vdd} 1553.7045n 0 1558.6003n 0
+ 1558.7003n {vdd} 1652.8603n {vdd} 1652.9603n 0 1663.9141n 0
+ 1664.0141n {vdd} 1674.7616n {vdd} 1674.8616n 0 1685.4028n 0
+ 1685.5028n {vdd} 1695.8378n {vdd} 1695.9378n 0 1706.0665n 0
+ 1706.1665n {vdd} 1716.0890n {vdd} 1716.1890n 0 1725.9052n 0
+ 1726.0052n {vdd} 1738.5152n {vdd} 1738.6152n 0 1747.9189n 0
+ 1748.0189n {vdd} 1757.1163n {vdd} 1757.2163n 0 1766.1075n 0
+ 1766.2075n {vdd} 1774.8925n {vdd} 1774.9925n 0 1783.4712n 0
+ 1783.5712n {vdd} 1791.8436n {vdd} 1791.9436n 0 1800.0098n 0
+ 1800.1098n {vdd} 1810.9697n {vdd} 1811.0697n 0 1818.7234n 0
+ 1818.8234n {vdd} 1826.2708n {vdd} 1826.3708n 0 1833.6120n 0
+ 1833.7120n {vdd} 1840.7469n {vdd} 1840.8469n 0 1847.6755n 0
+ 1847.7755n {vdd} 1854.3979n {vdd} 1854.4979n 0 1860.9141n 0
+ 1861.0141n {vdd} 1870.2240n {vdd} 1870.3240n 0 1876.3276n 0
+ 1876.4276n {vdd} 1882.2250n {vdd} 1882.3250n 0 1887.9161n 0
+ 1888.0161n {vdd} 1893.4010n {vdd} 1893.5010n 0 1898.6796n 0
+ 1898.7796n {vdd} 1903.7520n {vdd} 1903.8520n 0 1908.6181n 0
+ 1908.7181n {vdd} 2002.4667n {vdd} 2002.5667n 0 2013.1184n 0
+ 2013.2184n {vdd} 2023.5734n {vdd} 2023.6734n 0 2033.8317n 0
+ 2033.9317n {vdd} 2043.8931n {vdd} 2043.9931n 0 2053.7578n 0
+ 2053.8578n {vdd} 2063.4256n {vdd} 2063.5256n 0 2072.8967n 0
+ 2072.9967n {vdd} 2085.1710n {vdd} 2085.2710n 0 2094.2485n 0
+ 2094.3485n {vdd} 2103.1293n {vdd} 2103.2293n 0 2111.8132n 0
+ 2111.9132n {vdd} 2120.3004n {vdd} 2120.4004n 0 2128.5908n 0
+ 2128.6908n {vdd} 2136.6844n {vdd} 2136.7844n 0 2144.5812n 0
+ 2144.6812n {vdd} 2155.2812n {vdd} 2155.3812n 0 2162.7845n 0
+ 2162.8845n {vdd} 2170.0909n {vdd} 2170.1909n 0 2177.2006n 0
+ 2177.3006n {vdd} 2184.1135n {vdd} 2184.2135n 0 2190.8296n 0
+ 2190.9296n {vdd} 2197.3490n {vdd} 2197.4490n 0 2203.6715n 0
+ 2203.7715n {vdd} 2212.7973n {vdd} 2212.8973n 0 2218.7262n 0
+ 2218.8262n {vdd} 2224.4584n {vdd} 2224.5584n 0 2229.9939n 0
+ 2230.0939n {vdd} 2235.3325n {vdd} 2235.4325n 0 2240.4743n 0
+ 2240.5743n {vdd} 2245.4194n {vdd} 2245.5194n 0 2250.1677n 0
+ 2250.2677n {vdd} 2343.6409n {vdd} 2343.7409n 0 2353.9261n 0
+ 2354.0261n {vdd} 2364.0230n {vdd} 2364.1230n 0 2373.9319n 0
+ 2374.0319n {vdd} 2383.6526n {vdd} 2383.7526n 0 2393.1851n 0
+ 2393.2851n {vdd} 2402.5295n {vdd} 2402.6295n 0 2411.6858n 0
+ 2411.7858n {vdd} 2423.6539n {vdd} 2423.7539n 0 2432.4339n 0
+ 2432.5339n {vdd} 2441.0257n {vdd} 2441.1257n 0 2449.4294n 0
+ 2449.5294n {vdd} 2457.6449n {vdd} 2457.7449n 0 2465.6723n 0
+ 2465.7723n {vdd} 2473.5115n {vdd} 2473.6115n 0 2481.1626n 0
+ 2481.2626n {vdd} 2491.6256n {vdd} 2491.7256n 0 2498.9004n 0
+ 2499.0004n {vdd} 2505.9871n {vdd} 2506.0871n 0 2512.8856n 0
+ 2512.9856n {vdd} 2519.5960n {vdd} 2519.6960n 0 2526.1182n 0
+ 2526.2182n {vdd} 2532.4523n {vdd} 2532.5523n 0 2538.5983n 0
+ 2538.6983n {vdd} 2547.5561n {vdd} 2547.6561n 0 2553.3257n 0
+ 2553.4257n {vdd} 2558.9072n {vdd} 2559.0072n 0 2564.3006n 0
+ 2564.4006n {vdd} 2569.5058n {vdd} 2569.6058n 0 2574.5229n 0
+ 2574.6229n {vdd} 2579.3518n {vdd} 2579.4518n 0)
vbit1 bit1_in 0 pwl(0.0000n {vdd} 110.9273n {vdd} 111.0273n 0 137.7680n 0
+ 137.8680n {vdd} 163.5224n {vdd} 163.6224n 0 188.1902n 0
+ 188.2902n {vdd} 214.7716n {vdd} 214.8716n 0 237.2665n 0
+ 237.3665n {vdd} 258.6750n {vdd} 258.7750n 0 278.9970n 0
+ 279.0970n {vdd} 301.2325n {vdd} 301.3325n 0 319.3815n 0
+ 319.4815n {vdd} 336.4441n {vdd} 336.5441n 0 352.4202n 0
+ 352.5202n {vdd} 370.3099n {vdd} 370.4099n 0 384.1130n 0
+ 384.2130n {vdd} 396.8297n {vdd} 396.9297n 0 408.4600n 0
+ 408.5600n {vdd} 556.7629n {vdd} 556.8629n 0 581.1016n 0
+ 581.2016n {vdd} 604.4761n {vdd} 604.5761n 0 626.8863n 0
+ 626.9863n {vdd} 651.3323n {vdd} 651.4323n 0 671.8140n 0
+ 671.9140n {vdd} 691.3315n {vdd} 691.4315n 0 709.8848n 0
+ 709.9848n {vdd} 730.4738n {vdd} 730.5738n 0 747.0986n 0
+ 747.1986n {vdd} 762.7591n {vdd} 762.8591n 0 777.4554n 0
+ 777.5554n {vdd} 794.1875n {vdd} 794.2875n 0 806.9553n 0
+ 807.0553n {vdd} 818.7589n {vdd} 818.8589n 0 829.5982n 0
+ 829.6982n {vdd} 936.7986n {vdd} 936.8986n 0 960.0862n 0
+ 960.1862n {vdd} 982.4608n {vdd} 982.5608n 0 1003.9226n 0
+ 1004.0226n {vdd} 1027.4714n {vdd} 1027.5714n 0 1047.1074n 0
+ 1047.2074n {vdd} 1065.8305n {vdd} 1065.9305n 0 1083.6406n 0
+ 1083.7406n {vdd} 1103.5379n {vdd} 1103.6379n 0 1119.5223n 0
+ 1119.6223n {vdd} 1134.5939n {vdd} 1134.6939n 0 1148.7525n 0
+ 1148.8525n {vdd} 1164.9982n {vdd} 1165.0982n 0 1177.3311n 0
+ 1177.4311n {vdd} 1188.7510n {vdd} 1188.8510n 0 1199.2581n 0
+ 1199.3581n {vdd} 1305.4675n {vdd} 1305.5675n 0 1327.8101n 0
+ 1327.9101n {vdd} 1349.2861n {vdd} 1349.3861n 0 1369.8952n 0
+ 1369.9952n {vdd} 1392.6377n {vdd} 1392.7377n 0 1411.5134n 0
+ 1411.6134n {vdd} 1429.5224n {vdd} 1429.6224n 0 1446.6647n 0
+ 1446.7647n {vdd} 1465.9402n {vdd} 1466.0402n 0 1481.3490n 0
+ 1481.4490n {vdd} 1495.8910n {vdd} 1495.9910n 0 1509.5664n 0
+ 1509.6664n {vdd} 1525.3750n {vdd} 1525.4750n 0 1537.3168n 0
+ 1537.4168n {vdd} 1548.3919n {vdd} 1548.4919n 0 1558.6003n 0
+ 1558.7003n {vdd} 1663.9141n {vdd} 1664.0141n 0 1685.4028n 0
+ 1685.5028n {vdd} 1706.0665n {vdd} 1706.1665n 0 1725.9052n 0
+ 1726.0052n {vdd} 1747.9189n {vdd} 1748.0189n 0 1766.1075n 0
+ 1766.2075n {vdd} 1783.4712n {vdd} 1783.5712n 0 1800.0098n 0
+ 1800.1098n {vdd} 1818.7234n {vdd} 1818.8234n 0 1833.6120n 0
+ 1833.7120n {vdd} 1847.6755n {vdd} 1847.7755n 0 1860.9141n 0
+ 1861.0141n {vdd} 1876.3276n {vdd} 1876.4276n 0 1887.9161n 0
+ 1888.0161n {vdd} 1898.6796n {vdd} 1898.7796n 0 1908.6181n 0
+ 1908.7181n {vdd} 2013.1184n {vdd} 2013.2184n 0 2033.8317n 0
+ 2033.9317n {vdd} 2053.7578n {vdd} 2053.8578n 0 2072.8967n 0
+ 2072.9967n {vdd} 2094.2485n {vdd} 2094.3485n 0 2111.8132n 0
+ 2111.9132n {vdd} 2128.5908n {vdd} 2128.6908n 0 2144.5812n 0
+ 2144.6812n {vdd} 2162.7845n {vdd} 2162.8845n 0 2177.2006n 0
+ 2177.3006n {vdd} 2190.8296n {vdd} 2190.9296n 0 2203.6715n 0
+ 2203.7715n {vdd} 2218.7262n {vdd} 2218.8262n 0 2229.9939n 0
+ 2230.0939n {vdd} 2240.4743n {vdd} 2240.5743n 0 2250.1677n 0
+ 2250.2677n {vdd} 2353.9261n {vdd} 2354.0261n 0 2373.9319n 0
+ 2374.0319n {vdd} 2393.1851n {vdd} 2393.2851n 0 2411.6858n 0
+ 2411.7858n {vdd} 2432.4339n {vdd} 2432.5339n 0 2449.4294n 0
+ 2449.5294n {vdd} 2465.6723n {vdd} 2465.7723n 0 2481.1626n 0
+ 2481.2626n {vdd} 2498.9004n {vdd} 2499.0004n 0 2512.8856n 0
+ 2512.9856n {vdd} 2526.1182n {vdd} 2526.2182n 0 2538.5983n 0
+ 2538.6983n {vdd} 2553.3257n {vdd} 2553.4257n 0 2564.3006n 0
+ 2564.4006n {vdd} 2574.5229n {vdd} 2574.6229n 0)
vbit2 bit2_in 0 pwl(0.0000n {vdd} 137.7680n {vdd} 137.8680n 0 188.1902n 0
+ 188.2902n {vdd} 237.2665n {vdd} 237.3665n 0 278.9970n 0
+ 279.0970n {vdd} 319.3815n {vdd} 319.4815n 0 352.4202n 0
+ 352.5202n {vdd} 384.1130n {vdd} 384.2130n 0 408.4600n 0
+ 408.5600n {vdd} 581.1016n {vdd} 581.2016n 0 626.8863n 0
+ 626.9863n {vdd} 671.8140n {vdd} 671.9140n 0 709.8848n 0
+ 709.9848n {vdd} 747.0986n {vdd} 747.1986n 0 777.4554n 0
+ 777.5554n {vdd} 806.9553n {vdd} 807.0553n 0 829.5982n 0
+ 829.6982n {vdd} 960.0862n {vdd} 960.1862n 0 1003.9226n 0
+ 1004.0226n {vdd} 1047.1074n {vdd} 1047.2074n 0 1083.6406n 0
+ 1083.7406n {vdd} 1119.5223n {vdd} 1119.6223n 0 1148.7525n 0
+ 1148.8525n {vdd} 1177.3311n {vdd} 1177.4311n 0 1199.2581n 0
+ 1199.3581n {vdd} 1327.8101n {vdd} 1327.9101n 0 1369.8952n 0
+ 1369.9952n {vdd} 1411.5134n {vdd} 1411.6134n 0 1446.6647n 0
+ 1446.7647n {vdd} 1481.3490n {vdd} 1481.4490n 0 1509.5664n 0
+ 1509.6664n {vdd} 1537.3168n {vdd} 1537.4168n 0 1558.6003n 0
+ 1558.7003n {vdd} 1685.4028n {vdd} 1685.5028n 0 1725.9052n 0
+ 1726.0052n {vdd} 1766.1075n {vdd} 1766.2075n 0 1800.0098n 0
+ 1800.1098n {vdd} 1833.6120n {vdd} 1833.7120n 0 1860.9141n 0
+ 1861.0141n {vdd} 1887.9161n {vdd} 1888.0161n 0 1908.6181n 0
+ 1908.7181n {vdd} 2033.8317n {vdd} 2033.9317n 0 2072.8967n 0
+ 2072.9967n {vdd} 2111.8132n {vdd} 2111.9132n 0 2144.5812n 0
+ 2144.6812n {vdd} 2177.2006n {vdd} 2177.3006n 0 2203.6715n 0
+ 2203.7715n {vdd} 2229.9939n {vdd} 2230.0939n 0 2250.1677n 0
+ 2250.2677n {vdd} 2373.9319n {vdd} 2374.0319n 0 2411.6858n 0
+ 2411.7858n {vdd} 2449.4294n {vdd} 2449.5294n 0 2481.1626n 0
+ 2481.2626n {vdd} 2512.8856n {vdd} 2512.9856n 0 2538.5983n 0
+ 2538.6983n {vdd} 2564.3006n {vdd} 2564.4006n 0)
vbit3 bit3_in 0 pwl(0.0000n {vdd} 188.1902n {vdd} 188.2902n 0 278.9970n 0
+ 279.0970n {vdd} 352.4202n {vdd} 352.5202n 0 408.4600n 0
+ 408.5600n {vdd} 626.8863n {vdd} 626.9863n 0 709.8848n 0
+ 709.9848n {vdd} 777.4554n {vdd} 777.5554n 0 829.5982n 0
+ 829.6982n {vdd} 1003.9226n {vdd} 1004.0226n 0 1083.6406n 0
+ 1083.7406n {vdd} 1148.7525n {vdd} 1148.8525n 0 1199.2581n 0
+ 1199.3581n {vdd} 1369.8952n {vdd} 1369.9952n 0 1446.6647n 0
+ 1446.7647n {vdd} 1509.5664n {vdd} 1509.6664n 0 1558.6003n 0
+ 1558.7003n {vdd} 1725.9052n {vdd} 1726.0052n 0 1800.0098n 0
+ 1800.1098n {vdd} 1860.9141n {vdd} 1861.0141n 0 1908.6181n 0
+ 1908.7181n {vdd} 2072.8967n {vdd} 2072.9967n 0 2144.5812n 0
+ 2144.6812n {vdd} 2203.6715n {vdd} 2203.7715n 0 2250.1677n 0
+ 2250.2677n {vdd} 2411.6858n {vdd} 2411.7858n 0 2481.1626n 0
+ 2481.2626n {vdd} 2538.5983n {vdd} 2538.6983n 0)
vbit4 bit4_in 0 pwl(0.0000n {vdd} 278.9970n {vdd} 279.0970n 0 408.4600n 0
+ 408.5600n {vdd} 709.8848n {vdd} 709.9848n 0 829.5982n 0
+ 829.6982n {vdd} 1083.6406n {vdd} 1083.7406n 0 1199.2581n 0
+ 1199.3581n {vdd} 1446.6647n {vdd} 1446.7647n 0 1558.6003n 0
+ 1558.7003n {vdd} 1800.0098n {vdd} 1800.1098n 0 1908.6181n 0
+ 1908.7181n {vdd} 2144.5812n {vdd} 2144.6812n 0 2250.1677n 0
+ 2250.2677n {vdd} 2481.1626n {vdd} 2481.2626n 0)
xbit0 band0 bit0_in vdd 0 sg13g2_inv_1
xbit1 band1 bit1_in vdd 0 sg13g2_inv_1
xbit2 band2 bit2_in vdd 0 sg13g2_inv_1
xbit3 band3 bit3_in vdd 0 sg13g2_inv_1
xbit4 band4 bit4_in vdd 0 sg13g2_inv_1

* window marker, above 0.5 where a code is measured
vwindow window 0 pwl(0.0000n 0 84.7500n 0 85.2500n 1 96.5494n 1
+ 97.0494n 0 98.8494n 0 99.3494n 1 110.3773n 1
+ 110.8773n 0 112.6773n 0 113.1773n 1 123.9335n 1
+ 124.4335n 0 126.2335n 0 126.7335n 1 137.2180n 1
+ 137.7180n 0 139.5180n 0 140.0180n 1 150.2310n 1
+ 150.7310n 0 152.5310n 0 153.0310n 1 162.9724n 1
+ 163.4724n 0 165.2724n 0 165.7724n 1 175.4421n 1
+ 175.9421n 0 177.7421n 0 178.2421n 1 187.6402n 1
+ 188.1402n 0 192.9402n 0 193.4402n 1 202.5667n 1
+ 203.0667n 0 204.8667n 0 205.3667n 1 214.2216n 1
+ 214.7216n 0 216.5216n 0 217.0216n 1 225.6049n 1
+ 226.1049n 0 227.9049n 0 228.4049n 1 236.7165n 1
+ 237.2165n 0 239.0165n 0 239.5165n 1 247.5566n 1
+ 248.0566n 0 249.8566n 0 250.3566n 1 258.1250n 1
+ 258.6250n 0 260.4250n 0 260.9250n 1 268.4218n 1
+ 268.9218n 0 270.7218n 0 271.2218n 1 278.4470n 1
+ 278.9470n 0 283.7470n 0 284.2470n 1 291.2005n 1
+ 291.7005n 0 293.5005n 0 294.0005n 1 300.6825n 1
+ 301.1825n 0 302.9825n 0 303.4825n 1 309.8928n 1
+ 310.3928n 0 312.1928n 0 312.6928n 1 318.8315n 1
+ 319.3315n 0 321.1315n 0 321.6315n 1 327.4986n 1
+ 327.9986n 0 329.7986n 0 330.2986n 1 335.8941n 1
+ 336.3941n 0 338.1941n 0 338.6941n 1 344.0180n 1
+ 344.5180n 0 346.3180n 0 346.8180n 1 351.8702n 1
+ 352.3702n 0 357.1702n 0 357.6702n 1 362.4508n 1
+ 362.9508n 0 364.7508n 0 365.2508n 1 369.7599n 1
+ 370.2599n 0 372.0599n 0 372.5599n 1 376.7973n 1
+ 377.2973n 0 379.0973n 0 379.5973n 1 383.5630n 1
+ 384.0630n 0 385.8630n 0 386.3630n 1 390.0572n 1
+ 390.5572n 0 392.3572n 0 392.8572n 1 396.2797n 1
+ 396.7797n 0 398.5797n 0 399.0797n 1 402.2307n 1
+ 402.7307n 0 404.5307n 0 405.0307n 1 407.9100n 1
+ 408.4100n 0 533.2100n 0 533.7100n 1 543.6820n 1
+ 544.1820n 0 545.9820n 0 546.4820n 1 556.2129n 1
+ 556.7129n 0 558.5129n 0 559.0129n 1 568.5028n 1
+ 569.0028n 0 570.8028n 0 571.3028n 1 580.5516n 1
+ 581.0516n 0 582.8516n 0 583.3516n 1 592.3594n 1
+ 592.8594n 0 594.6594n 0 595.1594n 1 603.9261n 1
+ 604.4261n 0 606.2261n 0 606.7261n 1 615.2517n 1
+ 615.7517n 0 617.5517n 0 618.0517n 1 626.3363n 1
+ 626.8363n 0 631.6363n 0 632.1363n 1 640.1798n 1
+ 640.6798n 0 642.4798n 0 642.9798n 1 650.7823n 1
+ 651.2823n 0 653.0823n 0 653.5823n 1 661.1437n 1
+ 661.6437n 0 663.4437n 0 663.9437n 1 671.2640n 1
+ 671.7640n 0 673.5640n 0 674.0640n 1 681.1433n 1
+ 681.6433n 0 683.4433n 0 683.9433n 1 690.7815n 1
+ 691.2815n 0 693.0815n 0 693.5815n 1 700.1787n 1
+ 700.6787n 0 702.4787n 0 702.9787n 1 709.3348n 1
+ 709.8348n 0 714.6348n 0 715.1348n 1 721.2498n 1
+ 721.7498n 0 723.5498n 0 724.0498n 1 729.9238n 1
+ 730.4238n 0 732.2238n 0 732.7238n 1 738.3567n 1
+ 738.8567n 0 740.6567n 0 741.1567n 1 746.5486n 1
+ 747.0486n 0 748.8486n 0 749.3486n 1 754.4994n 1
+ 754.9994n 0 756.7994n 0 757.2994n 1 762.2091n 1
+ 762.7091n 0 764.5091n 0 765.0091n 1 769.6778n 1
+ 770.1778n 0 771.9778n 0 772.4778n 1 776.9054n 1
+ 777.4054n 0 782.2054n 0 782.7054n 1 786.8920n 1
+ 787.3920n 0 789.1920n 0 789.6920n 1 793.6375n 1
+ 794.1375n 0 795.9375n 0 796.4375n 1 800.1419n 1
+ 800.6419n 0 802.4419n 0 802.9419n 1 806.4053n 1
+ 806.9053n 0 808.7053n 0 809.2053n 1 812.4276n 1
+ 812.9276n 0 814.7276n 0 815.2276n 1 818.2089n 1
+ 818.7089n 0 820.5089n 0 821.0089n 1 823.7491n 1
+ 824.2491n 0 826.0491n 0 826.5491n 1 829.0482n 1
+ 829.5482n 0 914.3482n 0 914.8482n 1 924.2625n 1
+ 924.7625n 0 926.5625n 0 927.0625n 1 936.2486n 1
+ 936.7486n 0 938.5486n 0 939.0486n 1 948.0065n 1
+ 948.5065n 0 950.3065n 0 950.8065n 1 959.5362n 1
+ 960.0362n 0 961.8362n 0 962.3362n 1 970.8376n 1
+ 971.3376n 0 973.1376n 0 973.6376n 1 981.9108n 1
+ 982.4108n 0 984.2108n 0 984.7108n 1 992.7558n 1
+ 993.2558n 0 995.0558n 0 995.5558n 1 1003.3726n 1
+ 1003.8726n 0 1008.6726n 0 1009.1726n 1 1016.7611n 1
+ 1017.2611n 0 1019.0611n 0 1019.5611n 1 1026.9214n 1
+ 1027.4214n 0 1029.2214n 0 1029.7214n 1 1036.8535n 1
+ 1037.3535n 0 1039.1535n 0 1039.6535n 1 1046.5574n 1
+ 1047.0574n 0 1048.8574n 0 1049.3574n 1 1056.0330n 1
+ 1056.5330n 0 1058.3330n 0 1058.8330n 1 1065.2805n 1
+ 1065.7805n 0 1067.5805n 0 1068.0805n 1 1074.2997n 1
+ 1074.7997n 0 1076.5997n 0 1077.0997n 1 1083.0906n 1
+ 1083.5906n 0 1088.3906n 0 1088.8906n 1 1094.6534n 1
+ 1095.1534n 0 1096.9534n 0 1097.4534n 1 1102.9879n 1
+ 1103.4879n 0 1105.2879n 0 1105.7879n 1 1111.0943n 1
+ 1111.5943n 0 1113.3943n 0 1113.8943n 1 1118.9723n 1
+ 1119.4723n 0 1121.2723n 0 1121.7723n 1 1126.6222n 1
+ 1127.1222n 0 1128.9222n 0 1129.4222n 1 1134.0439n 1
+ 1134.5439n 0 1136.3439n 0 1136.8439n 1 1141.2373n 1
+ 1141.7373n 0 1143.5373n 0 1144.0373n 1 1148.2025n 1
+ 1148.7025n 0 1153.5025n 0 1154.0025n 1 1157.9395n 1
+ 1158.4395n 0 1160.2395n 0 1160.7395n 1 1164.4482n 1
+ 1164.9482n 0 1166.7482n 0 1167.2482n 1 1170.7288n 1
+ 1171.2288n 0 1173.0288n 0 1173.5288n 1 1176.7811n 1
+ 1177.2811n 0 1179.0811n 0 1179.5811n 1 1182.6052n 1
+ 1183.1052n 0 1184.9052n 0 1185.4052n 1 1188.2010n 1
+ 1188.7010n 0 1190.5010n 0 1191.0010n 1 1193.5687n 1
+ 1194.0687n 0 1195.8687n 0 1196.3687n 1 1198.7081n 1
+ 1199.2081n 0 1284.0081n 0 1284.5081n 1 1293.4211n 1
+ 1293.9211n 0 1295.7211n 0 1296.2211n 1 1304.9175n 1
+ 1305.4175n 0 1307.2175n 0 1307.7175n 1 1316.1972n 1
+ 1316.6972n 0 1318.4972n 0 1318.9972n 1 1327.2601n 1
+ 1327.7601n 0 1329.5601n 0 1330.0601n 1 1338.1064n 1
+ 1338.6064n 0 1340.4064n 0 1340.9064n 1 1348.7361n 1
+ 1349.2361n 0 1351.0361n 0 1351.5361n 1 1359.1490n 1
+ 1359.6490n 0 1361.4490n 0 1361.9490n 1 1369.3452n 1
+ 1369.8452n 0 1374.6452n 0 1375.1452n 1 1382.3248n 1
+ 1382.8248n 0 1384.6248n 0 1385.1248n 1 1392.0877n 1
+ 1392.5877n 0 1394.3877n 0 1394.8877n 1 1401.6339n 1
+ 1402.1339n 0 1403.9339n 0 1404.4339n 1 1410.9634n 1
+ 1411.4634n 0 1413.2634n 0 1413.7634n 1 1420.0763n 1
+ 1420.5763n 0 1422.3763n 0 1422.8763n 1 1428.9724n 1
+ 1429.4724n 0 1431.2724n 0 1431.7724n 1 1437.6519n 1
+ 1438.1519n 0 1439.9519n 0 1440.4519n 1 1446.1147n 1
+ 1446.6147n 0 1451.4147n 0 1451.9147n 1 1457.3608n 1
+ 1457.8608n 0 1459.6608n 0 1460.1608n 1 1465.3902n 1
+ 1465.8902n 0 1467.6902n 0 1468.1902n 1 1473.2029n 1
+ 1473.7029n 0 1475.5029n 0 1476.0029n 1 1480.7990n 1
+ 1481.2990n 0 1483.0990n 0 1483.5990n 1 1488.1783n 1
+ 1488.6783n 0 1490.4783n 0 1490.9783n 1 1495.3410n 1
+ 1495.8410n 0 1497.6410n 0 1498.1410n 1 1502.2870n 1
+ 1502.7870n 0 1504.5870n 0 1505.0870n 1 1509.0164n 1
+ 1509.5164n 0 1514.3164n 0 1514.8164n 1 1518.5290n 1
+ 1519.0290n 0 1520.8290n 0 1521.3290n 1 1524.8250n 1
+ 1525.3250n 0 1527.1250n 0 1527.6250n 1 1530.9042n 1
+ 1531.4042n 0 1533.2042n 0 1533.7042n 1 1536.7668n 1
+ 1537.2668n 0 1539.0668n 0 1539.5668n 1 1542.4127n 1
+ 1542.9127n 0 1544.7127n 0 1545.2127n 1 1547.8419n 1
+ 1548.3419n 0 1550.1419n 0 1550.6419n 1 1553.0545n 1
+ 1553.5545n 0 1555.3545n 0 1555.8545n 1 1558.0503n 1
+ 1558.5503n 0 1643.3503n 0 1643.8503n 1 1652.3103n 1
+ 1652.8103n 0 1654.6103n 0 1655.1103n 1 1663.3641n 1
+ 1663.8641n 0 1665.6641n 0 1666.1641n 1 1674.2116n 1
+ 1674.7116n 0 1676.5116n 0 1677.0116n 1 1684.8528n 1
+ 1685.3528n 0 1687.1528n 0 1687.6528n 1 1695.2878n 1
+ 1695.7878n 0 1697.5878n 0 1698.0878n 1 1705.5165n 1
+ 1706.0165n 0 1707.8165n 0 1708.3165n 1 1715.5390n 1
+ 1716.0390n 0 1717.8390n 0 1718.3390n 1 1725.3552n 1
+ 1725.8552n 0 1730.6552n 0 1731.1552n 1 1737.9652n 1
+ 1738.4652n 0 1740.2652n 0 1740.7652n 1 1747.3689n 1
+ 1747.8689n 0 1749.6689n 0 1750.1689n 1 1756.5663n 1
+ 1757.0663n 0 1758.8663n 0 1759.3663n 1 1765.5575n 1
+ 1766.0575n 0 1767.8575n 0 1768.3575n 1 1774.3425n 1
+ 1774.8425n 0 1776.6425n 0 1777.1425n 1 1782.9212n 1
+ 1783.4212n 0 1785.2212n 0 1785.7212n 1 1791.2936n 1
+ 1791.7936n 0 1793.5936n 0 1794.0936n 1 1799.4598n 1
+ 1799.9598n 0 1804.7598n 0 1805.2598n 1 1810.4197n 1
+ 1810.9197n 0 1812.7197n 0 1813.2197n 1 1818.1734n 1
+ 1818.6734n 0 1820.4734n 0 1820.9734n 1 1825.7208n 1
+ 1826.2208n 0 1828.0208n 0 1828.5208n 1 1833.0620n 1
+ 1833.5620n 0 1835.3620n 0 1835.8620n 1 1840.1969n 1
+ 1840.6969n 0 1842.4969n 0 1842.9969n 1 1847.1255n 1
+ 1847.6255n 0 1849.4255n 0 1849.9255n 1 1853.8479n 1
+ 1854.3479n 0 1856.1479n 0 1856.6479n 1 1860.3641n 1
+ 1860.8641n 0 1865.6641n 0 1866.1641n 1 1869.6740n 1
+ 1870.1740n 0 1871.9740n 0 1872.4740n 1 1875.7776n 1
+ 1876.2776n 0 1878.0776n 0 1878.5776n 1 1881.6750n 1
+ 1882.1750n 0 1883.9750n 0 1884.4750n 1 1887.3661n 1
+ 1887.8661n 0 1889.6661n 0 1890.1661n 1 1892.8510n 1
+ 1893.3510n 0 1895.1510n 0 1895.6510n 1 1898.1296n 1
+ 1898.6296n 0 1900.4296n 0 1900.9296n 1 1903.2020n 1
+ 1903.7020n 0 1905.5020n 0 1906.0020n 1 1908.0681n 1
+ 1908.5681n 0 1993.3681n 0 1993.8681n 1 2001.9167n 1
+ 2002.4167n 0 2004.2167n 0 2004.7167n 1 2012.5684n 1
+ 2013.0684n 0 2014.8684n 0 2015.3684n 1 2023.0234n 1
+ 2023.5234n 0 2025.3234n 0 2025.8234n 1 2033.2817n 1
+ 2033.7817n 0 2035.5817n 0 2036.0817n 1 2043.3431n 1
+ 2043.8431n 0 2045.6431n 0 2046.1431n 1 2053.2078n 1
+ 2053.7078n 0 2055.5078n 0 2056.0078n 1 2062.8756n 1
+ 2063.3756n 0 2065.1756n 0 2065.6756n 1 2072.3467n 1
+ 2072.8467n 0 2077.6467n 0 2078.1467n 1 2084.6210n 1
+ 2085.1210n 0 2086.9210n 0 2087.4210n 1 2093.6985n 1
+ 2094.1985n 0 2095.9985n 0 2096.4985n 1 2102.5793n 1
+ 2103.0793n 0 2104.8793n 0 2105.3793n 1 2111.2632n 1
+ 2111.7632n 0 2113.5632n 0 2114.0632n 1 2119.7504n 1
+ 2120.2504n 0 2122.0504n 0 2122.5504n 1 2128.0408n 1
+ 2128.5408n 0 2130.3408n 0 2130.8408n 1 2136.1344n 1
+ 2136.6344n 0 2138.4344n 0 2138.9344n 1 2144.0312n 1
+ 2144.5312n 0 2149.3312n 0 2149.8312n 1 2154.7312n 1
+ 2155.2312n 0 2157.0312n 0 2157.5312n 1 2162.2345n 1
+ 2162.7345n 0 2164.5345n 0 2165.0345n 1 2169.5409n 1
+ 2170.0409n 0 2171.8409n 0 2172.3409n 1 2176.6506n 1
+ 2177.1506n 0 2178.9506n 0 2179.4506n 1 2183.5635n 1
+ 2184.0635n 0 2185.8635n 0 2186.3635n 1 2190.2796n 1
+ 2190.7796n 0 2192.5796n 0 2193.0796n 1 2196.7990n 1
+ 2197.2990n 0 2199.0990n 0 2199.5990n 1 2203.1215n 1
+ 2203.6215n 0 2208.4215n 0 2208.9215n 1 2212.2473n 1
+ 2212.7473n 0 2214.5473n 0 2215.0473n 1 2218.1762n 1
+ 2218.6762n 0 2220.4762n 0 2220.9762n 1 2223.9084n 1
+ 2224.4084n 0 2226.2084n 0 2226.7084n 1 2229.4439n 1
+ 2229.9439n 0 2231.7439n 0 2232.2439n 1 2234.7825n 1
+ 2235.2825n 0 2237.0825n 0 2237.5825n 1 2239.9243n 1
+ 2240.4243n 0 2242.2243n 0 2242.7243n 1 2244.8694n 1
+ 2245.3694n 0 2247.1694n 0 2247.6694n 1 2249.6177n 1
+ 2250.1177n 0 2334.9177n 0 2335.4177n 1 2343.0909n 1
+ 2343.5909n 0 2345.3909n 0 2345.8909n 1 2353.3761n 1
+ 2353.8761n 0 2355.6761n 0 2356.1761n 1 2363.4730n 1
+ 2363.9730n 0 2365.7730n 0 2366.2730n 1 2373.3819n 1
+ 2373.8819n 0 2375.6819n 0 2376.1819n 1 2383.1026n 1
+ 2383.6026n 0 2385.4026n 0 2385.9026n 1 2392.6351n 1
+ 2393.1351n 0 2394.9351n 0 2395.4351n 1 2401.9795n 1
+ 2402.4795n 0 2404.2795n 0 2404.7795n 1 2411.1358n 1
+ 2411.6358n 0 2416.4358n 0 2416.9358n 1 2423.1039n 1
+ 2423.6039n 0 2425.4039n 0 2425.9039n 1 2431.8839n 1
+ 2432.3839n 0 2434.1839n 0 2434.6839n 1 2440.4757n 1
+ 2440.9757n 0 2442.7757n 0 2443.2757n 1 2448.8794n 1
+ 2449.3794n 0 2451.1794n 0 2451.6794n 1 2457.0949n 1
+ 2457.5949n 0 2459.3949n 0 2459.8949n 1 2465.1223n 1
+ 2465.6223n 0 2467.4223n 0 2467.9223n 1 2472.9615n 1
+ 2473.4615n 0 2475.2615n 0 2475.7615n 1 2480.6126n 1
+ 2481.1126n 0 2485.9126n 0 2486.4126n 1 2491.0756n 1
+ 2491.5756n 0 2493.3756n 0 2493.8756n 1 2498.3504n 1
+ 2498.8504n 0 2500.6504n 0 2501.1504n 1 2505.4371n 1
+ 2505.9371n 0 2507.7371n 0 2508.2371n 1 2512.3356n 1
+ 2512.8356n 0 2514.6356n 0 2515.1356n 1 2519.0460n 1
+ 2519.5460n 0 2521.3460n 0 2521.8460n 1 2525.5682n 1
+ 2526.0682n 0 2527.8682n 0 2528.3682n 1 2531.9023n 1
+ 2532.4023n 0 2534.2023n 0 2534.7023n 1 2538.0483n 1
+ 2538.5483n 0 2543.3483n 0 2543.8483n 1 2547.0061n 1
+ 2547.5061n 0 2549.3061n 0 2549.8061n 1 2552.7757n 1
+ 2553.2757n 0 2555.0757n 0 2555.5757n 1 2558.3572n 1
+ 2558.8572n 0 2560.6572n 0 2561.1572n 1 2563.7506n 1
+ 2564.2506n 0 2566.0506n 0 2566.5506n 1 2568.9558n 1
+ 2569.4558n 0 2571.2558n 0 2571.7558n 1 2573.9729n 1
+ 2574.4729n 0 2576.2729n 0 2576.7729n 1 2578.8018n 1
+ 2579.3018n 0 2581.1018n 0 2581.6018n 1 2583.4426n 1
+ 2583.9426n 0)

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
echo "running 224 segments"
tran 40p 2584.0n 0 40p
wrdata osc_wave.txt v(osc) v(window) i(vvco) v(vctrl) v(band0) v(band1) v(band2) v(band3) v(band4)
echo "segments written to osc_wave.txt"
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print('cpu_s', '=', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
