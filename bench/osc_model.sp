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
vctrl_source vctrl_drive 0 pwl(0.0000n 0.15 443.7139n 0.15 444.7139n 0.3 892.1738n 0.3
+ 893.1738n 0.45 1313.3121n 0.45 1314.3121n 0.525 1682.9720n 0.525
+ 1683.9720n 0.6 2042.3142n 0.6 2043.3142n 0.675 2392.3319n 0.675
+ 2393.3319n 0.75 2733.8815n 0.75 2734.8815n 0.9 3107.7065n 0.9
+ 3108.7065n 1.05)
rctrl vctrl_drive vctrl 1k

* band code through kit inverters, held at 0 while Vctrl settles
vbit0 bit0_in 0 pwl(0.0000n {vdd} 98.8123n {vdd} 98.9123n 0 114.3135n 0
+ 114.4135n {vdd} 129.5036n {vdd} 129.6036n 0 144.3828n 0
+ 144.4828n {vdd} 158.9508n {vdd} 159.0508n 0 173.2079n 0
+ 173.3079n {vdd} 187.1539n {vdd} 187.2539n 0 200.7888n 0
+ 200.8888n {vdd} 217.1127n {vdd} 217.2127n 0 230.1255n 0
+ 230.2255n {vdd} 242.8274n {vdd} 242.9274n 0 255.2181n 0
+ 255.3181n {vdd} 267.2978n {vdd} 267.3978n 0 279.0665n 0
+ 279.1665n {vdd} 290.5241n {vdd} 290.6241n 0 301.6707n 0
+ 301.7707n {vdd} 315.5062n {vdd} 315.6062n 0 326.0307n 0
+ 326.1307n {vdd} 336.2442n {vdd} 336.3442n 0 346.1466n 0
+ 346.2466n {vdd} 355.7379n {vdd} 355.8379n 0 365.0182n 0
+ 365.1182n {vdd} 373.9875n {vdd} 374.0875n 0 382.6457n 0
+ 382.7457n {vdd} 393.9929n {vdd} 394.0929n 0 402.0290n 0
+ 402.1290n {vdd} 409.7541n {vdd} 409.8541n 0 417.1682n 0
+ 417.2682n {vdd} 424.2711n {vdd} 424.3711n 0 431.0631n 0
+ 431.1631n {vdd} 437.5440n {vdd} 437.6440n 0 443.7139n 0
+ 443.8139n {vdd} 580.8133n {vdd} 580.9133n 0 594.6411n 0
+ 594.7411n {vdd} 608.1973n {vdd} 608.2973n 0 621.4819n 0
+ 621.5819n {vdd} 634.4949n {vdd} 634.5949n 0 647.2362n 0
+ 647.3362n {vdd} 659.7060n {vdd} 659.8060n 0 671.9041n 0
+ 672.0041n {vdd} 686.8306n {vdd} 686.9306n 0 698.4855n 0
+ 698.5855n {vdd} 709.8687n {vdd} 709.9687n 0 720.9804n 0
+ 721.0804n {vdd} 731.8204n {vdd} 731.9204n 0 742.3888n 0
+ 742.4888n {vdd} 752.6856n {vdd} 752.7856n 0 762.7108n 0
+ 762.8108n {vdd} 775.4644n {vdd} 775.5644n 0 784.9463n 0
+ 785.0463n {vdd} 794.1567n {vdd} 794.2567n 0 803.0954n 0
+ 803.1954n {vdd} 811.7625n {vdd} 811.8625n 0 820.1580n 0
+ 820.2580n {vdd} 828.2818n {vdd} 828.3818n 0 836.1341n 0
+ 836.2341n {vdd} 846.7147n {vdd} 846.8147n 0 854.0237n 0
+ 854.1237n {vdd} 861.0611n {vdd} 861.1611n 0 867.8269n 0
+ 867.9269n {vdd} 874.3211n {vdd} 874.4211n 0 880.5436n 0
+ 880.6436n {vdd} 886.4945n {vdd} 886.5945n 0 892.1738n 0
+ 892.2738n {vdd} 1027.9458n {vdd} 1028.0458n 0 1040.4768n 0
+ 1040.5768n {vdd} 1052.7667n {vdd} 1052.8667n 0 1064.8155n 0
+ 1064.9155n {vdd} 1076.6232n {vdd} 1076.7232n 0 1088.1899n 0
+ 1088.2899n {vdd} 1099.5156n {vdd} 1099.6156n 0 1110.6002n 0
+ 1110.7002n {vdd} 1124.4437n {vdd} 1124.5437n 0 1135.0461n 0
+ 1135.1461n {vdd} 1145.4075n {vdd} 1145.5075n 0 1155.5279n 0
+ 1155.6279n {vdd} 1165.4072n {vdd} 1165.5072n 0 1175.0454n 0
+ 1175.1454n {vdd} 1184.4425n {vdd} 1184.5425n 0 1193.5986n 0
+ 1193.6986n {vdd} 1205.5137n {vdd} 1205.6137n 0 1214.1877n 0
+ 1214.2877n {vdd} 1222.6206n {vdd} 1222.7206n 0 1230.8124n 0
+ 1230.9124n {vdd} 1238.7632n {vdd} 1238.8632n 0 1246.4730n 0
+ 1246.5730n {vdd} 1253.9417n {vdd} 1254.0417n 0 1261.1693n 0
+ 1261.2693n {vdd} 1271.1558n {vdd} 1271.2558n 0 1277.9013n 0
+ 1278.0013n {vdd} 1284.4058n {vdd} 1284.5058n 0 1290.6692n 0
+ 1290.7692n {vdd} 1296.6915n {vdd} 1296.7915n 0 1302.4727n 0
+ 1302.5727n {vdd} 1308.0129n {vdd} 1308.1129n 0 1313.3121n 0
+ 1313.4121n {vdd} 1408.5264n {vdd} 1408.6264n 0 1420.5125n 0
+ 1420.6125n {vdd} 1432.2704n {vdd} 1432.3704n 0 1443.8000n 0
+ 1443.9000n {vdd} 1455.1015n {vdd} 1455.2015n 0 1466.1747n 0
+ 1466.2747n {vdd} 1477.0197n {vdd} 1477.1197n 0 1487.6364n 0
+ 1487.7364n {vdd} 1501.0250n {vdd} 1501.1250n 0 1511.1853n 0
+ 1511.2853n {vdd} 1521.1174n {vdd} 1521.2174n 0 1530.8212n 0
+ 1530.9212n {vdd} 1540.2969n {vdd} 1540.3969n 0 1549.5443n 0
+ 1549.6443n {vdd} 1558.5635n {vdd} 1558.6635n 0 1567.3545n 0
+ 1567.4545n {vdd} 1578.9173n {vdd} 1579.0173n 0 1587.2518n 0
+ 1587.3518n {vdd} 1595.3581n {vdd} 1595.4581n 0 1603.2362n 0
+ 1603.3362n {vdd} 1610.8861n {vdd} 1610.9861n 0 1618.3077n 0
+ 1618.4077n {vdd} 1625.5011n {vdd} 1625.6011n 0 1632.4663n 0
+ 1632.5663n {vdd} 1642.2033n {vdd} 1642.3033n 0 1648.7121n 0
+ 1648.8121n {vdd} 1654.9926n {vdd} 1655.0926n 0 1661.0449n 0
+ 1661.1449n {vdd} 1666.8690n {vdd} 1666.9690n 0 1672.4649n 0
+ 1672.5649n {vdd} 1677.8325n {vdd} 1677.9325n 0 1682.9720n 0
+ 1683.0720n {vdd} 1777.6850n {vdd} 1777.7850n 0 1789.1813n 0
+ 1789.2813n {vdd} 1800.4610n {vdd} 1800.5610n 0 1811.5240n 0
+ 1811.6240n {vdd} 1822.3703n {vdd} 1822.4703n 0 1832.9999n 0
+ 1833.0999n {vdd} 1843.4128n {vdd} 1843.5128n 0 1853.6091n 0
+ 1853.7091n {vdd} 1866.5887n {vdd} 1866.6887n 0 1876.3516n 0
+ 1876.4516n {vdd} 1885.8978n {vdd} 1885.9978n 0 1895.2273n 0
+ 1895.3273n {vdd} 1904.3401n {vdd} 1904.4401n 0 1913.2363n 0
+ 1913.3363n {vdd} 1921.9157n {vdd} 1922.0157n 0 1930.3785n 0
+ 1930.4785n {vdd} 1941.6246n {vdd} 1941.7246n 0 1949.6540n 0
+ 1949.7540n {vdd} 1957.4668n {vdd} 1957.5668n 0 1965.0628n 0
+ 1965.1628n {vdd} 1972.4422n {vdd} 1972.5422n 0 1979.6049n 0
+ 1979.7049n {vdd} 1986.5509n {vdd} 1986.6509n 0 1993.2802n 0
+ 1993.3802n {vdd} 2002.7929n {vdd} 2002.8929n 0 2009.0888n 0
+ 2009.1888n {vdd} 2015.1681n {vdd} 2015.2681n 0 2021.0307n 0
+ 2021.1307n {vdd} 2026.6766n {vdd} 2026.7766n 0 2032.1058n 0
+ 2032.2058n {vdd} 2037.3183n {vdd} 2037.4183n 0 2042.3142n 0
+ 2042.4142n {vdd} 2136.5742n {vdd} 2136.6742n 0 2147.6279n 0
+ 2147.7279n {vdd} 2158.4754n {vdd} 2158.5754n 0 2169.1167n 0
+ 2169.2167n {vdd} 2179.5517n {vdd} 2179.6517n 0 2189.7804n 0
+ 2189.8804n {vdd} 2199.8029n {vdd} 2199.9029n 0 2209.6191n 0
+ 2209.7191n {vdd} 2222.2290n {vdd} 2222.3290n 0 2231.6327n 0
+ 2231.7327n {vdd} 2240.8302n {vdd} 2240.9302n 0 2249.8214n 0
+ 2249.9214n {vdd} 2258.6063n {vdd} 2258.7063n 0 2267.1850n 0
+ 2267.2850n {vdd} 2275.5575n {vdd} 2275.6575n 0 2283.7237n 0
+ 2283.8237n {vdd} 2294.6836n {vdd} 2294.7836n 0 2302.4373n 0
+ 2302.5373n {vdd} 2309.9847n {vdd} 2310.0847n 0 2317.3258n 0
+ 2317.4258n {vdd} 2324.4607n {vdd} 2324.5607n 0 2331.3894n 0
+ 2331.4894n {vdd} 2338.1118n {vdd} 2338.2118n 0 2344.6279n 0
+ 2344.7279n {vdd} 2353.9378n {vdd} 2354.0378n 0 2360.0415n 0
+ 2360.1415n {vdd} 2365.9389n {vdd} 2366.0389n 0 2371.6300n 0
+ 2371.7300n {vdd} 2377.1149n {vdd} 2377.2149n 0 2382.3935n 0
+ 2382.4935n {vdd} 2387.4658n {vdd} 2387.5658n 0 2392.3319n 0
+ 2392.4319n {vdd} 2486.1805n {vdd} 2486.2805n 0 2496.8323n 0
+ 2496.9323n {vdd} 2507.2873n {vdd} 2507.3873n 0 2517.5455n 0
+ 2517.6455n {vdd} 2527.6070n {vdd} 2527.7070n 0 2537.4716n 0
+ 2537.5716n {vdd} 2547.1395n {vdd} 2547.2395n 0 2556.6106n 0
+ 2556.7106n {vdd} 2568.8849n {vdd} 2568.9849n 0 2577.9624n 0
+ 2578.0624n {vdd} 2586.8431n {vdd} 2586.9431n 0 2595.5271n 0
+ 2595.6271n {vdd} 2604.0142n {vdd} 2604.1142n 0 2612.3046n 0
+ 2612.4046n {vdd} 2620.3982n {vdd} 2620.4982n 0 2628.2950n 0
+ 2628.3950n {vdd} 2638.9951n {vdd} 2639.0951n 0 2646.4983n 0
+ 2646.5983n {vdd} 2653.8048n {vdd} 2653.9048n 0 2660.9145n 0
+ 2661.0145n {vdd} 2667.8274n {vdd} 2667.9274n 0 2674.5435n 0
+ 2674.6435n {vdd} 2681.0628n {vdd} 2681.1628n 0 2687.3854n 0
+ 2687.4854n {vdd} 2696.5111n {vdd} 2696.6111n 0 2702.4401n 0
+ 2702.5401n {vdd} 2708.1723n {vdd} 2708.2723n 0 2713.7077n 0
+ 2713.8077n {vdd} 2719.0463n {vdd} 2719.1463n 0 2724.1882n 0
+ 2724.2882n {vdd} 2729.1332n {vdd} 2729.2332n 0 2733.8815n 0
+ 2733.9815n {vdd} 2867.3548n {vdd} 2867.4548n 0 2877.6399n 0
+ 2877.7399n {vdd} 2887.7369n {vdd} 2887.8369n 0 2897.6457n 0
+ 2897.7457n {vdd} 2907.3664n {vdd} 2907.4664n 0 2916.8990n 0
+ 2916.9990n {vdd} 2926.2434n {vdd} 2926.3434n 0 2935.3996n 0
+ 2935.4996n {vdd} 2947.3677n {vdd} 2947.4677n 0 2956.1477n 0
+ 2956.2477n {vdd} 2964.7395n {vdd} 2964.8395n 0 2973.1432n 0
+ 2973.2432n {vdd} 2981.3588n {vdd} 2981.4588n 0 2989.3861n 0
+ 2989.4861n {vdd} 2997.2254n {vdd} 2997.3254n 0 3004.8765n 0
+ 3004.9765n {vdd} 3015.3395n {vdd} 3015.4395n 0 3022.6143n 0
+ 3022.7143n {vdd} 3029.7009n {vdd} 3029.8009n 0 3036.5995n 0
+ 3036.6995n {vdd} 3043.3098n {vdd} 3043.4098n 0 3049.8321n 0
+ 3049.9321n {vdd} 3056.1662n {vdd} 3056.2662n 0 3062.3121n 0
+ 3062.4121n {vdd} 3071.2699n {vdd} 3071.3699n 0 3077.0396n 0
+ 3077.1396n {vdd} 3082.6211n {vdd} 3082.7211n 0 3088.0145n 0
+ 3088.1145n {vdd} 3093.2197n {vdd} 3093.3197n 0 3098.2368n 0
+ 3098.3368n {vdd} 3103.0657n {vdd} 3103.1657n 0 3107.7065n 0
+ 3107.8065n {vdd} 3241.1798n {vdd} 3241.2798n 0 3251.4649n 0
+ 3251.5649n {vdd} 3261.5619n {vdd} 3261.6619n 0 3271.4707n 0
+ 3271.5707n {vdd} 3281.1914n {vdd} 3281.2914n 0 3290.7239n 0
+ 3290.8239n {vdd} 3300.0683n {vdd} 3300.1683n 0 3309.2246n 0
+ 3309.3246n {vdd} 3321.1927n {vdd} 3321.2927n 0 3329.9727n 0
+ 3330.0727n {vdd} 3338.5645n {vdd} 3338.6645n 0 3346.9682n 0
+ 3347.0682n {vdd} 3355.1837n {vdd} 3355.2837n 0 3363.2111n 0
+ 3363.3111n {vdd} 3371.0504n {vdd} 3371.1504n 0 3378.7015n 0
+ 3378.8015n {vdd} 3389.1644n {vdd} 3389.2644n 0 3396.4392n 0
+ 3396.5392n {vdd} 3403.5259n {vdd} 3403.6259n 0 3410.4244n 0
+ 3410.5244n {vdd} 3417.1348n {vdd} 3417.2348n 0 3423.6570n 0
+ 3423.7570n {vdd} 3429.9911n {vdd} 3430.0911n 0 3436.1371n 0
+ 3436.2371n {vdd} 3445.0949n {vdd} 3445.1949n 0 3450.8645n 0
+ 3450.9645n {vdd} 3456.4461n {vdd} 3456.5461n 0 3461.8394n 0
+ 3461.9394n {vdd} 3467.0447n {vdd} 3467.1447n 0 3472.0617n 0
+ 3472.1617n {vdd} 3476.8907n {vdd} 3476.9907n 0)
vbit1 bit1_in 0 pwl(0.0000n {vdd} 114.3135n {vdd} 114.4135n 0 144.3828n 0
+ 144.4828n {vdd} 173.2079n {vdd} 173.3079n 0 200.7888n 0
+ 200.8888n {vdd} 230.1255n {vdd} 230.2255n 0 255.2181n 0
+ 255.3181n {vdd} 279.0665n {vdd} 279.1665n 0 301.6707n 0
+ 301.7707n {vdd} 326.0307n {vdd} 326.1307n 0 346.1466n 0
+ 346.2466n {vdd} 365.0182n {vdd} 365.1182n 0 382.6457n 0
+ 382.7457n {vdd} 402.0290n {vdd} 402.1290n 0 417.1682n 0
+ 417.2682n {vdd} 431.0631n {vdd} 431.1631n 0 443.7139n 0
+ 443.8139n {vdd} 594.6411n {vdd} 594.7411n 0 621.4819n 0
+ 621.5819n {vdd} 647.2362n {vdd} 647.3362n 0 671.9041n 0
+ 672.0041n {vdd} 698.4855n {vdd} 698.5855n 0 720.9804n 0
+ 721.0804n {vdd} 742.3888n {vdd} 742.4888n 0 762.7108n 0
+ 762.8108n {vdd} 784.9463n {vdd} 785.0463n 0 803.0954n 0
+ 803.1954n {vdd} 820.1580n {vdd} 820.2580n 0 836.1341n 0
+ 836.2341n {vdd} 854.0237n {vdd} 854.1237n 0 867.8269n 0
+ 867.9269n {vdd} 880.5436n {vdd} 880.6436n 0 892.1738n 0
+ 892.2738n {vdd} 1040.4768n {vdd} 1040.5768n 0 1064.8155n 0
+ 1064.9155n {vdd} 1088.1899n {vdd} 1088.2899n 0 1110.6002n 0
+ 1110.7002n {vdd} 1135.0461n {vdd} 1135.1461n 0 1155.5279n 0
+ 1155.6279n {vdd} 1175.0454n {vdd} 1175.1454n 0 1193.5986n 0
+ 1193.6986n {vdd} 1214.1877n {vdd} 1214.2877n 0 1230.8124n 0
+ 1230.9124n {vdd} 1246.4730n {vdd} 1246.5730n 0 1261.1693n 0
+ 1261.2693n {vdd} 1277.9013n {vdd} 1278.0013n 0 1290.6692n 0
+ 1290.7692n {vdd} 1302.4727n {vdd} 1302.5727n 0 1313.3121n 0
+ 1313.4121n {vdd} 1420.5125n {vdd} 1420.6125n 0 1443.8000n 0
+ 1443.9000n {vdd} 1466.1747n {vdd} 1466.2747n 0 1487.6364n 0
+ 1487.7364n {vdd} 1511.1853n {vdd} 1511.2853n 0 1530.8212n 0
+ 1530.9212n {vdd} 1549.5443n {vdd} 1549.6443n 0 1567.3545n 0
+ 1567.4545n {vdd} 1587.2518n {vdd} 1587.3518n 0 1603.2362n 0
+ 1603.3362n {vdd} 1618.3077n {vdd} 1618.4077n 0 1632.4663n 0
+ 1632.5663n {vdd} 1648.7121n {vdd} 1648.8121n 0 1661.0449n 0
+ 1661.1449n {vdd} 1672.4649n {vdd} 1672.5649n 0 1682.9720n 0
+ 1683.0720n {vdd} 1789.1813n {vdd} 1789.2813n 0 1811.5240n 0
+ 1811.6240n {vdd} 1832.9999n {vdd} 1833.0999n 0 1853.6091n 0
+ 1853.7091n {vdd} 1876.3516n {vdd} 1876.4516n 0 1895.2273n 0
+ 1895.3273n {vdd} 1913.2363n {vdd} 1913.3363n 0 1930.3785n 0
+ 1930.4785n {vdd} 1949.6540n {vdd} 1949.7540n 0 1965.0628n 0
+ 1965.1628n {vdd} 1979.6049n {vdd} 1979.7049n 0 1993.2802n 0
+ 1993.3802n {vdd} 2009.0888n {vdd} 2009.1888n 0 2021.0307n 0
+ 2021.1307n {vdd} 2032.1058n {vdd} 2032.2058n 0 2042.3142n 0
+ 2042.4142n {vdd} 2147.6279n {vdd} 2147.7279n 0 2169.1167n 0
+ 2169.2167n {vdd} 2189.7804n {vdd} 2189.8804n 0 2209.6191n 0
+ 2209.7191n {vdd} 2231.6327n {vdd} 2231.7327n 0 2249.8214n 0
+ 2249.9214n {vdd} 2267.1850n {vdd} 2267.2850n 0 2283.7237n 0
+ 2283.8237n {vdd} 2302.4373n {vdd} 2302.5373n 0 2317.3258n 0
+ 2317.4258n {vdd} 2331.3894n {vdd} 2331.4894n 0 2344.6279n 0
+ 2344.7279n {vdd} 2360.0415n {vdd} 2360.1415n 0 2371.6300n 0
+ 2371.7300n {vdd} 2382.3935n {vdd} 2382.4935n 0 2392.3319n 0
+ 2392.4319n {vdd} 2496.8323n {vdd} 2496.9323n 0 2517.5455n 0
+ 2517.6455n {vdd} 2537.4716n {vdd} 2537.5716n 0 2556.6106n 0
+ 2556.7106n {vdd} 2577.9624n {vdd} 2578.0624n 0 2595.5271n 0
+ 2595.6271n {vdd} 2612.3046n {vdd} 2612.4046n 0 2628.2950n 0
+ 2628.3950n {vdd} 2646.4983n {vdd} 2646.5983n 0 2660.9145n 0
+ 2661.0145n {vdd} 2674.5435n {vdd} 2674.6435n 0 2687.3854n 0
+ 2687.4854n {vdd} 2702.4401n {vdd} 2702.5401n 0 2713.7077n 0
+ 2713.8077n {vdd} 2724.1882n {vdd} 2724.2882n 0 2733.8815n 0
+ 2733.9815n {vdd} 2877.6399n {vdd} 2877.7399n 0 2897.6457n 0
+ 2897.7457n {vdd} 2916.8990n {vdd} 2916.9990n 0 2935.3996n 0
+ 2935.4996n {vdd} 2956.1477n {vdd} 2956.2477n 0 2973.1432n 0
+ 2973.2432n {vdd} 2989.3861n {vdd} 2989.4861n 0 3004.8765n 0
+ 3004.9765n {vdd} 3022.6143n {vdd} 3022.7143n 0 3036.5995n 0
+ 3036.6995n {vdd} 3049.8321n {vdd} 3049.9321n 0 3062.3121n 0
+ 3062.4121n {vdd} 3077.0396n {vdd} 3077.1396n 0 3088.0145n 0
+ 3088.1145n {vdd} 3098.2368n {vdd} 3098.3368n 0 3107.7065n 0
+ 3107.8065n {vdd} 3251.4649n {vdd} 3251.5649n 0 3271.4707n 0
+ 3271.5707n {vdd} 3290.7239n {vdd} 3290.8239n 0 3309.2246n 0
+ 3309.3246n {vdd} 3329.9727n {vdd} 3330.0727n 0 3346.9682n 0
+ 3347.0682n {vdd} 3363.2111n {vdd} 3363.3111n 0 3378.7015n 0
+ 3378.8015n {vdd} 3396.4392n {vdd} 3396.5392n 0 3410.4244n 0
+ 3410.5244n {vdd} 3423.6570n {vdd} 3423.7570n 0 3436.1371n 0
+ 3436.2371n {vdd} 3450.8645n {vdd} 3450.9645n 0 3461.8394n 0
+ 3461.9394n {vdd} 3472.0617n {vdd} 3472.1617n 0)
vbit2 bit2_in 0 pwl(0.0000n {vdd} 144.3828n {vdd} 144.4828n 0 200.7888n 0
+ 200.8888n {vdd} 255.2181n {vdd} 255.3181n 0 301.6707n 0
+ 301.7707n {vdd} 346.1466n {vdd} 346.2466n 0 382.6457n 0
+ 382.7457n {vdd} 417.1682n {vdd} 417.2682n 0 443.7139n 0
+ 443.8139n {vdd} 621.4819n {vdd} 621.5819n 0 671.9041n 0
+ 672.0041n {vdd} 720.9804n {vdd} 721.0804n 0 762.7108n 0
+ 762.8108n {vdd} 803.0954n {vdd} 803.1954n 0 836.1341n 0
+ 836.2341n {vdd} 867.8269n {vdd} 867.9269n 0 892.1738n 0
+ 892.2738n {vdd} 1064.8155n {vdd} 1064.9155n 0 1110.6002n 0
+ 1110.7002n {vdd} 1155.5279n {vdd} 1155.6279n 0 1193.5986n 0
+ 1193.6986n {vdd} 1230.8124n {vdd} 1230.9124n 0 1261.1693n 0
+ 1261.2693n {vdd} 1290.6692n {vdd} 1290.7692n 0 1313.3121n 0
+ 1313.4121n {vdd} 1443.8000n {vdd} 1443.9000n 0 1487.6364n 0
+ 1487.7364n {vdd} 1530.8212n {vdd} 1530.9212n 0 1567.3545n 0
+ 1567.4545n {vdd} 1603.2362n {vdd} 1603.3362n 0 1632.4663n 0
+ 1632.5663n {vdd} 1661.0449n {vdd} 1661.1449n 0 1682.9720n 0
+ 1683.0720n {vdd} 1811.5240n {vdd} 1811.6240n 0 1853.6091n 0
+ 1853.7091n {vdd} 1895.2273n {vdd} 1895.3273n 0 1930.3785n 0
+ 1930.4785n {vdd} 1965.0628n {vdd} 1965.1628n 0 1993.2802n 0
+ 1993.3802n {vdd} 2021.0307n {vdd} 2021.1307n 0 2042.3142n 0
+ 2042.4142n {vdd} 2169.1167n {vdd} 2169.2167n 0 2209.6191n 0
+ 2209.7191n {vdd} 2249.8214n {vdd} 2249.9214n 0 2283.7237n 0
+ 2283.8237n {vdd} 2317.3258n {vdd} 2317.4258n 0 2344.6279n 0
+ 2344.7279n {vdd} 2371.6300n {vdd} 2371.7300n 0 2392.3319n 0
+ 2392.4319n {vdd} 2517.5455n {vdd} 2517.6455n 0 2556.6106n 0
+ 2556.7106n {vdd} 2595.5271n {vdd} 2595.6271n 0 2628.2950n 0
+ 2628.3950n {vdd} 2660.9145n {vdd} 2661.0145n 0 2687.3854n 0
+ 2687.4854n {vdd} 2713.7077n {vdd} 2713.8077n 0 2733.8815n 0
+ 2733.9815n {vdd} 2897.6457n {vdd} 2897.7457n 0 2935.3996n 0
+ 2935.4996n {vdd} 2973.1432n {vdd} 2973.2432n 0 3004.8765n 0
+ 3004.9765n {vdd} 3036.5995n {vdd} 3036.6995n 0 3062.3121n 0
+ 3062.4121n {vdd} 3088.0145n {vdd} 3088.1145n 0 3107.7065n 0
+ 3107.8065n {vdd} 3271.4707n {vdd} 3271.5707n 0 3309.2246n 0
+ 3309.3246n {vdd} 3346.9682n {vdd} 3347.0682n 0 3378.7015n 0
+ 3378.8015n {vdd} 3410.4244n {vdd} 3410.5244n 0 3436.1371n 0
+ 3436.2371n {vdd} 3461.8394n {vdd} 3461.9394n 0)
vbit3 bit3_in 0 pwl(0.0000n {vdd} 200.7888n {vdd} 200.8888n 0 301.6707n 0
+ 301.7707n {vdd} 382.6457n {vdd} 382.7457n 0 443.7139n 0
+ 443.8139n {vdd} 671.9041n {vdd} 672.0041n 0 762.7108n 0
+ 762.8108n {vdd} 836.1341n {vdd} 836.2341n 0 892.1738n 0
+ 892.2738n {vdd} 1110.6002n {vdd} 1110.7002n 0 1193.5986n 0
+ 1193.6986n {vdd} 1261.1693n {vdd} 1261.2693n 0 1313.3121n 0
+ 1313.4121n {vdd} 1487.6364n {vdd} 1487.7364n 0 1567.3545n 0
+ 1567.4545n {vdd} 1632.4663n {vdd} 1632.5663n 0 1682.9720n 0
+ 1683.0720n {vdd} 1853.6091n {vdd} 1853.7091n 0 1930.3785n 0
+ 1930.4785n {vdd} 1993.2802n {vdd} 1993.3802n 0 2042.3142n 0
+ 2042.4142n {vdd} 2209.6191n {vdd} 2209.7191n 0 2283.7237n 0
+ 2283.8237n {vdd} 2344.6279n {vdd} 2344.7279n 0 2392.3319n 0
+ 2392.4319n {vdd} 2556.6106n {vdd} 2556.7106n 0 2628.2950n 0
+ 2628.3950n {vdd} 2687.3854n {vdd} 2687.4854n 0 2733.8815n 0
+ 2733.9815n {vdd} 2935.3996n {vdd} 2935.4996n 0 3004.8765n 0
+ 3004.9765n {vdd} 3062.3121n {vdd} 3062.4121n 0 3107.7065n 0
+ 3107.8065n {vdd} 3309.2246n {vdd} 3309.3246n 0 3378.7015n 0
+ 3378.8015n {vdd} 3436.1371n {vdd} 3436.2371n 0)
vbit4 bit4_in 0 pwl(0.0000n {vdd} 301.6707n {vdd} 301.7707n 0 443.7139n 0
+ 443.8139n {vdd} 762.7108n {vdd} 762.8108n 0 892.1738n 0
+ 892.2738n {vdd} 1193.5986n {vdd} 1193.6986n 0 1313.3121n 0
+ 1313.4121n {vdd} 1567.3545n {vdd} 1567.4545n 0 1682.9720n 0
+ 1683.0720n {vdd} 1930.3785n {vdd} 1930.4785n 0 2042.3142n 0
+ 2042.4142n {vdd} 2283.7237n {vdd} 2283.8237n 0 2392.3319n 0
+ 2392.4319n {vdd} 2628.2950n {vdd} 2628.3950n 0 2733.8815n 0
+ 2733.9815n {vdd} 3004.8765n {vdd} 3004.9765n 0 3107.7065n 0
+ 3107.8065n {vdd} 3378.7015n {vdd} 3378.8015n 0)
xbit0 band0 bit0_in vdd 0 sg13g2_inv_1
xbit1 band1 bit1_in vdd 0 sg13g2_inv_1
xbit2 band2 bit2_in vdd 0 sg13g2_inv_1
xbit3 band3 bit3_in vdd 0 sg13g2_inv_1
xbit4 band4 bit4_in vdd 0 sg13g2_inv_1

* window marker, above 0.5 where a code is measured
vwindow window 0 pwl(0.0000n 0 84.7500n 0 85.2500n 1 98.2623n 1
+ 98.7623n 0 100.5623n 0 101.0623n 1 113.7635n 1
+ 114.2635n 0 116.0635n 0 116.5635n 1 128.9536n 1
+ 129.4536n 0 131.2536n 0 131.7536n 1 143.8328n 1
+ 144.3328n 0 146.1328n 0 146.6328n 1 158.4008n 1
+ 158.9008n 0 160.7008n 0 161.2008n 1 172.6579n 1
+ 173.1579n 0 174.9579n 0 175.4579n 1 186.6039n 1
+ 187.1039n 0 188.9039n 0 189.4039n 1 200.2388n 1
+ 200.7388n 0 205.5388n 0 206.0388n 1 216.5627n 1
+ 217.0627n 0 218.8627n 0 219.3627n 1 229.5755n 1
+ 230.0755n 0 231.8755n 0 232.3755n 1 242.2774n 1
+ 242.7774n 0 244.5774n 0 245.0774n 1 254.6681n 1
+ 255.1681n 0 256.9681n 0 257.4681n 1 266.7478n 1
+ 267.2478n 0 269.0478n 0 269.5478n 1 278.5165n 1
+ 279.0165n 0 280.8165n 0 281.3165n 1 289.9741n 1
+ 290.4741n 0 292.2741n 0 292.7741n 1 301.1207n 1
+ 301.6207n 0 306.4207n 0 306.9207n 1 314.9562n 1
+ 315.4562n 0 317.2562n 0 317.7562n 1 325.4807n 1
+ 325.9807n 0 327.7807n 0 328.2807n 1 335.6942n 1
+ 336.1942n 0 337.9942n 0 338.4942n 1 345.5966n 1
+ 346.0966n 0 347.8966n 0 348.3966n 1 355.1879n 1
+ 355.6879n 0 357.4879n 0 357.9879n 1 364.4682n 1
+ 364.9682n 0 366.7682n 0 367.2682n 1 373.4375n 1
+ 373.9375n 0 375.7375n 0 376.2375n 1 382.0957n 1
+ 382.5957n 0 387.3957n 0 387.8957n 1 393.4429n 1
+ 393.9429n 0 395.7429n 0 396.2429n 1 401.4790n 1
+ 401.9790n 0 403.7790n 0 404.2790n 1 409.2041n 1
+ 409.7041n 0 411.5041n 0 412.0041n 1 416.6182n 1
+ 417.1182n 0 418.9182n 0 419.4182n 1 423.7211n 1
+ 424.2211n 0 426.0211n 0 426.5211n 1 430.5131n 1
+ 431.0131n 0 432.8131n 0 433.3131n 1 436.9940n 1
+ 437.4940n 0 439.2940n 0 439.7940n 1 443.1639n 1
+ 443.6639n 0 568.4639n 0 568.9639n 1 580.2633n 1
+ 580.7633n 0 582.5633n 0 583.0633n 1 594.0911n 1
+ 594.5911n 0 596.3911n 0 596.8911n 1 607.6473n 1
+ 608.1473n 0 609.9473n 0 610.4473n 1 620.9319n 1
+ 621.4319n 0 623.2319n 0 623.7319n 1 633.9449n 1
+ 634.4449n 0 636.2449n 0 636.7449n 1 646.6862n 1
+ 647.1862n 0 648.9862n 0 649.4862n 1 659.1560n 1
+ 659.6560n 0 661.4560n 0 661.9560n 1 671.3541n 1
+ 671.8541n 0 676.6541n 0 677.1541n 1 686.2806n 1
+ 686.7806n 0 688.5806n 0 689.0806n 1 697.9355n 1
+ 698.4355n 0 700.2355n 0 700.7355n 1 709.3187n 1
+ 709.8187n 0 711.6187n 0 712.1187n 1 720.4304n 1
+ 720.9304n 0 722.7304n 0 723.2304n 1 731.2704n 1
+ 731.7704n 0 733.5704n 0 734.0704n 1 741.8388n 1
+ 742.3388n 0 744.1388n 0 744.6388n 1 752.1356n 1
+ 752.6356n 0 754.4356n 0 754.9356n 1 762.1608n 1
+ 762.6608n 0 767.4608n 0 767.9608n 1 774.9144n 1
+ 775.4144n 0 777.2144n 0 777.7144n 1 784.3963n 1
+ 784.8963n 0 786.6963n 0 787.1963n 1 793.6067n 1
+ 794.1067n 0 795.9067n 0 796.4067n 1 802.5454n 1
+ 803.0454n 0 804.8454n 0 805.3454n 1 811.2125n 1
+ 811.7125n 0 813.5125n 0 814.0125n 1 819.6080n 1
+ 820.1080n 0 821.9080n 0 822.4080n 1 827.7318n 1
+ 828.2318n 0 830.0318n 0 830.5318n 1 835.5841n 1
+ 836.0841n 0 840.8841n 0 841.3841n 1 846.1647n 1
+ 846.6647n 0 848.4647n 0 848.9647n 1 853.4737n 1
+ 853.9737n 0 855.7737n 0 856.2737n 1 860.5111n 1
+ 861.0111n 0 862.8111n 0 863.3111n 1 867.2769n 1
+ 867.7769n 0 869.5769n 0 870.0769n 1 873.7711n 1
+ 874.2711n 0 876.0711n 0 876.5711n 1 879.9936n 1
+ 880.4936n 0 882.2936n 0 882.7936n 1 885.9445n 1
+ 886.4445n 0 888.2445n 0 888.7445n 1 891.6238n 1
+ 892.1238n 0 1016.9238n 0 1017.4238n 1 1027.3958n 1
+ 1027.8958n 0 1029.6958n 0 1030.1958n 1 1039.9268n 1
+ 1040.4268n 0 1042.2268n 0 1042.7268n 1 1052.2167n 1
+ 1052.7167n 0 1054.5167n 0 1055.0167n 1 1064.2655n 1
+ 1064.7655n 0 1066.5655n 0 1067.0655n 1 1076.0732n 1
+ 1076.5732n 0 1078.3732n 0 1078.8732n 1 1087.6399n 1
+ 1088.1399n 0 1089.9399n 0 1090.4399n 1 1098.9656n 1
+ 1099.4656n 0 1101.2656n 0 1101.7656n 1 1110.0502n 1
+ 1110.5502n 0 1115.3502n 0 1115.8502n 1 1123.8937n 1
+ 1124.3937n 0 1126.1937n 0 1126.6937n 1 1134.4961n 1
+ 1134.9961n 0 1136.7961n 0 1137.2961n 1 1144.8575n 1
+ 1145.3575n 0 1147.1575n 0 1147.6575n 1 1154.9779n 1
+ 1155.4779n 0 1157.2779n 0 1157.7779n 1 1164.8572n 1
+ 1165.3572n 0 1167.1572n 0 1167.6572n 1 1174.4954n 1
+ 1174.9954n 0 1176.7954n 0 1177.2954n 1 1183.8925n 1
+ 1184.3925n 0 1186.1925n 0 1186.6925n 1 1193.0486n 1
+ 1193.5486n 0 1198.3486n 0 1198.8486n 1 1204.9637n 1
+ 1205.4637n 0 1207.2637n 0 1207.7637n 1 1213.6377n 1
+ 1214.1377n 0 1215.9377n 0 1216.4377n 1 1222.0706n 1
+ 1222.5706n 0 1224.3706n 0 1224.8706n 1 1230.2624n 1
+ 1230.7624n 0 1232.5624n 0 1233.0624n 1 1238.2132n 1
+ 1238.7132n 0 1240.5132n 0 1241.0132n 1 1245.9230n 1
+ 1246.4230n 0 1248.2230n 0 1248.7230n 1 1253.3917n 1
+ 1253.8917n 0 1255.6917n 0 1256.1917n 1 1260.6193n 1
+ 1261.1193n 0 1265.9193n 0 1266.4193n 1 1270.6058n 1
+ 1271.1058n 0 1272.9058n 0 1273.4058n 1 1277.3513n 1
+ 1277.8513n 0 1279.6513n 0 1280.1513n 1 1283.8558n 1
+ 1284.3558n 0 1286.1558n 0 1286.6558n 1 1290.1192n 1
+ 1290.6192n 0 1292.4192n 0 1292.9192n 1 1296.1415n 1
+ 1296.6415n 0 1298.4415n 0 1298.9415n 1 1301.9227n 1
+ 1302.4227n 0 1304.2227n 0 1304.7227n 1 1307.4629n 1
+ 1307.9629n 0 1309.7629n 0 1310.2629n 1 1312.7621n 1
+ 1313.2621n 0 1398.0621n 0 1398.5621n 1 1407.9764n 1
+ 1408.4764n 0 1410.2764n 0 1410.7764n 1 1419.9625n 1
+ 1420.4625n 0 1422.2625n 0 1422.7625n 1 1431.7204n 1
+ 1432.2204n 0 1434.0204n 0 1434.5204n 1 1443.2500n 1
+ 1443.7500n 0 1445.5500n 0 1446.0500n 1 1454.5515n 1
+ 1455.0515n 0 1456.8515n 0 1457.3515n 1 1465.6247n 1
+ 1466.1247n 0 1467.9247n 0 1468.4247n 1 1476.4697n 1
+ 1476.9697n 0 1478.7697n 0 1479.2697n 1 1487.0864n 1
+ 1487.5864n 0 1492.3864n 0 1492.8864n 1 1500.4750n 1
+ 1500.9750n 0 1502.7750n 0 1503.2750n 1 1510.6353n 1
+ 1511.1353n 0 1512.9353n 0 1513.4353n 1 1520.5674n 1
+ 1521.0674n 0 1522.8674n 0 1523.3674n 1 1530.2712n 1
+ 1530.7712n 0 1532.5712n 0 1533.0712n 1 1539.7469n 1
+ 1540.2469n 0 1542.0469n 0 1542.5469n 1 1548.9943n 1
+ 1549.4943n 0 1551.2943n 0 1551.7943n 1 1558.0135n 1
+ 1558.5135n 0 1560.3135n 0 1560.8135n 1 1566.8045n 1
+ 1567.3045n 0 1572.1045n 0 1572.6045n 1 1578.3673n 1
+ 1578.8673n 0 1580.6673n 0 1581.1673n 1 1586.7018n 1
+ 1587.2018n 0 1589.0018n 0 1589.5018n 1 1594.8081n 1
+ 1595.3081n 0 1597.1081n 0 1597.6081n 1 1602.6862n 1
+ 1603.1862n 0 1604.9862n 0 1605.4862n 1 1610.3361n 1
+ 1610.8361n 0 1612.6361n 0 1613.1361n 1 1617.7577n 1
+ 1618.2577n 0 1620.0577n 0 1620.5577n 1 1624.9511n 1
+ 1625.4511n 0 1627.2511n 0 1627.7511n 1 1631.9163n 1
+ 1632.4163n 0 1637.2163n 0 1637.7163n 1 1641.6533n 1
+ 1642.1533n 0 1643.9533n 0 1644.4533n 1 1648.1621n 1
+ 1648.6621n 0 1650.4621n 0 1650.9621n 1 1654.4426n 1
+ 1654.9426n 0 1656.7426n 0 1657.2426n 1 1660.4949n 1
+ 1660.9949n 0 1662.7949n 0 1663.2949n 1 1666.3190n 1
+ 1666.8190n 0 1668.6190n 0 1669.1190n 1 1671.9149n 1
+ 1672.4149n 0 1674.2149n 0 1674.7149n 1 1677.2825n 1
+ 1677.7825n 0 1679.5825n 0 1680.0825n 1 1682.4220n 1
+ 1682.9220n 0 1767.7220n 0 1768.2220n 1 1777.1350n 1
+ 1777.6350n 0 1779.4350n 0 1779.9350n 1 1788.6313n 1
+ 1789.1313n 0 1790.9313n 0 1791.4313n 1 1799.9110n 1
+ 1800.4110n 0 1802.2110n 0 1802.7110n 1 1810.9740n 1
+ 1811.4740n 0 1813.2740n 0 1813.7740n 1 1821.8203n 1
+ 1822.3203n 0 1824.1203n 0 1824.6203n 1 1832.4499n 1
+ 1832.9499n 0 1834.7499n 0 1835.2499n 1 1842.8628n 1
+ 1843.3628n 0 1845.1628n 0 1845.6628n 1 1853.0591n 1
+ 1853.5591n 0 1858.3591n 0 1858.8591n 1 1866.0387n 1
+ 1866.5387n 0 1868.3387n 0 1868.8387n 1 1875.8016n 1
+ 1876.3016n 0 1878.1016n 0 1878.6016n 1 1885.3478n 1
+ 1885.8478n 0 1887.6478n 0 1888.1478n 1 1894.6773n 1
+ 1895.1773n 0 1896.9773n 0 1897.4773n 1 1903.7901n 1
+ 1904.2901n 0 1906.0901n 0 1906.5901n 1 1912.6863n 1
+ 1913.1863n 0 1914.9863n 0 1915.4863n 1 1921.3657n 1
+ 1921.8657n 0 1923.6657n 0 1924.1657n 1 1929.8285n 1
+ 1930.3285n 0 1935.1285n 0 1935.6285n 1 1941.0746n 1
+ 1941.5746n 0 1943.3746n 0 1943.8746n 1 1949.1040n 1
+ 1949.6040n 0 1951.4040n 0 1951.9040n 1 1956.9168n 1
+ 1957.4168n 0 1959.2168n 0 1959.7168n 1 1964.5128n 1
+ 1965.0128n 0 1966.8128n 0 1967.3128n 1 1971.8922n 1
+ 1972.3922n 0 1974.1922n 0 1974.6922n 1 1979.0549n 1
+ 1979.5549n 0 1981.3549n 0 1981.8549n 1 1986.0009n 1
+ 1986.5009n 0 1988.3009n 0 1988.8009n 1 1992.7302n 1
+ 1993.2302n 0 1998.0302n 0 1998.5302n 1 2002.2429n 1
+ 2002.7429n 0 2004.5429n 0 2005.0429n 1 2008.5388n 1
+ 2009.0388n 0 2010.8388n 0 2011.3388n 1 2014.6181n 1
+ 2015.1181n 0 2016.9181n 0 2017.4181n 1 2020.4807n 1
+ 2020.9807n 0 2022.7807n 0 2023.2807n 1 2026.1266n 1
+ 2026.6266n 0 2028.4266n 0 2028.9266n 1 2031.5558n 1
+ 2032.0558n 0 2033.8558n 0 2034.3558n 1 2036.7683n 1
+ 2037.2683n 0 2039.0683n 0 2039.5683n 1 2041.7642n 1
+ 2042.2642n 0 2127.0642n 0 2127.5642n 1 2136.0242n 1
+ 2136.5242n 0 2138.3242n 0 2138.8242n 1 2147.0779n 1
+ 2147.5779n 0 2149.3779n 0 2149.8779n 1 2157.9254n 1
+ 2158.4254n 0 2160.2254n 0 2160.7254n 1 2168.5667n 1
+ 2169.0667n 0 2170.8667n 0 2171.3667n 1 2179.0017n 1
+ 2179.5017n 0 2181.3017n 0 2181.8017n 1 2189.2304n 1
+ 2189.7304n 0 2191.5304n 0 2192.0304n 1 2199.2529n 1
+ 2199.7529n 0 2201.5529n 0 2202.0529n 1 2209.0691n 1
+ 2209.5691n 0 2214.3691n 0 2214.8691n 1 2221.6790n 1
+ 2222.1790n 0 2223.9790n 0 2224.4790n 1 2231.0827n 1
+ 2231.5827n 0 2233.3827n 0 2233.8827n 1 2240.2802n 1
+ 2240.7802n 0 2242.5802n 0 2243.0802n 1 2249.2714n 1
+ 2249.7714n 0 2251.5714n 0 2252.0714n 1 2258.0563n 1
+ 2258.5563n 0 2260.3563n 0 2260.8563n 1 2266.6350n 1
+ 2267.1350n 0 2268.9350n 0 2269.4350n 1 2275.0075n 1
+ 2275.5075n 0 2277.3075n 0 2277.8075n 1 2283.1737n 1
+ 2283.6737n 0 2288.4737n 0 2288.9737n 1 2294.1336n 1
+ 2294.6336n 0 2296.4336n 0 2296.9336n 1 2301.8873n 1
+ 2302.3873n 0 2304.1873n 0 2304.6873n 1 2309.4347n 1
+ 2309.9347n 0 2311.7347n 0 2312.2347n 1 2316.7758n 1
+ 2317.2758n 0 2319.0758n 0 2319.5758n 1 2323.9107n 1
+ 2324.4107n 0 2326.2107n 0 2326.7107n 1 2330.8394n 1
+ 2331.3394n 0 2333.1394n 0 2333.6394n 1 2337.5618n 1
+ 2338.0618n 0 2339.8618n 0 2340.3618n 1 2344.0779n 1
+ 2344.5779n 0 2349.3779n 0 2349.8779n 1 2353.3878n 1
+ 2353.8878n 0 2355.6878n 0 2356.1878n 1 2359.4915n 1
+ 2359.9915n 0 2361.7915n 0 2362.2915n 1 2365.3889n 1
+ 2365.8889n 0 2367.6889n 0 2368.1889n 1 2371.0800n 1
+ 2371.5800n 0 2373.3800n 0 2373.8800n 1 2376.5649n 1
+ 2377.0649n 0 2378.8649n 0 2379.3649n 1 2381.8435n 1
+ 2382.3435n 0 2384.1435n 0 2384.6435n 1 2386.9158n 1
+ 2387.4158n 0 2389.2158n 0 2389.7158n 1 2391.7819n 1
+ 2392.2819n 0 2477.0819n 0 2477.5819n 1 2485.6305n 1
+ 2486.1305n 0 2487.9305n 0 2488.4305n 1 2496.2823n 1
+ 2496.7823n 0 2498.5823n 0 2499.0823n 1 2506.7373n 1
+ 2507.2373n 0 2509.0373n 0 2509.5373n 1 2516.9955n 1
+ 2517.4955n 0 2519.2955n 0 2519.7955n 1 2527.0570n 1
+ 2527.5570n 0 2529.3570n 0 2529.8570n 1 2536.9216n 1
+ 2537.4216n 0 2539.2216n 0 2539.7216n 1 2546.5895n 1
+ 2547.0895n 0 2548.8895n 0 2549.3895n 1 2556.0606n 1
+ 2556.5606n 0 2561.3606n 0 2561.8606n 1 2568.3349n 1
+ 2568.8349n 0 2570.6349n 0 2571.1349n 1 2577.4124n 1
+ 2577.9124n 0 2579.7124n 0 2580.2124n 1 2586.2931n 1
+ 2586.7931n 0 2588.5931n 0 2589.0931n 1 2594.9771n 1
+ 2595.4771n 0 2597.2771n 0 2597.7771n 1 2603.4642n 1
+ 2603.9642n 0 2605.7642n 0 2606.2642n 1 2611.7546n 1
+ 2612.2546n 0 2614.0546n 0 2614.5546n 1 2619.8482n 1
+ 2620.3482n 0 2622.1482n 0 2622.6482n 1 2627.7450n 1
+ 2628.2450n 0 2633.0450n 0 2633.5450n 1 2638.4451n 1
+ 2638.9451n 0 2640.7451n 0 2641.2451n 1 2645.9483n 1
+ 2646.4483n 0 2648.2483n 0 2648.7483n 1 2653.2548n 1
+ 2653.7548n 0 2655.5548n 0 2656.0548n 1 2660.3645n 1
+ 2660.8645n 0 2662.6645n 0 2663.1645n 1 2667.2774n 1
+ 2667.7774n 0 2669.5774n 0 2670.0774n 1 2673.9935n 1
+ 2674.4935n 0 2676.2935n 0 2676.7935n 1 2680.5128n 1
+ 2681.0128n 0 2682.8128n 0 2683.3128n 1 2686.8354n 1
+ 2687.3354n 0 2692.1354n 0 2692.6354n 1 2695.9611n 1
+ 2696.4611n 0 2698.2611n 0 2698.7611n 1 2701.8901n 1
+ 2702.3901n 0 2704.1901n 0 2704.6901n 1 2707.6223n 1
+ 2708.1223n 0 2709.9223n 0 2710.4223n 1 2713.1577n 1
+ 2713.6577n 0 2715.4577n 0 2715.9577n 1 2718.4963n 1
+ 2718.9963n 0 2720.7963n 0 2721.2963n 1 2723.6382n 1
+ 2724.1382n 0 2725.9382n 0 2726.4382n 1 2728.5832n 1
+ 2729.0832n 0 2730.8832n 0 2731.3832n 1 2733.3315n 1
+ 2733.8315n 0 2858.6315n 0 2859.1315n 1 2866.8048n 1
+ 2867.3048n 0 2869.1048n 0 2869.6048n 1 2877.0899n 1
+ 2877.5899n 0 2879.3899n 0 2879.8899n 1 2887.1869n 1
+ 2887.6869n 0 2889.4869n 0 2889.9869n 1 2897.0957n 1
+ 2897.5957n 0 2899.3957n 0 2899.8957n 1 2906.8164n 1
+ 2907.3164n 0 2909.1164n 0 2909.6164n 1 2916.3490n 1
+ 2916.8490n 0 2918.6490n 0 2919.1490n 1 2925.6934n 1
+ 2926.1934n 0 2927.9934n 0 2928.4934n 1 2934.8496n 1
+ 2935.3496n 0 2940.1496n 0 2940.6496n 1 2946.8177n 1
+ 2947.3177n 0 2949.1177n 0 2949.6177n 1 2955.5977n 1
+ 2956.0977n 0 2957.8977n 0 2958.3977n 1 2964.1895n 1
+ 2964.6895n 0 2966.4895n 0 2966.9895n 1 2972.5932n 1
+ 2973.0932n 0 2974.8932n 0 2975.3932n 1 2980.8088n 1
+ 2981.3088n 0 2983.1088n 0 2983.6088n 1 2988.8361n 1
+ 2989.3361n 0 2991.1361n 0 2991.6361n 1 2996.6754n 1
+ 2997.1754n 0 2998.9754n 0 2999.4754n 1 3004.3265n 1
+ 3004.8265n 0 3009.6265n 0 3010.1265n 1 3014.7895n 1
+ 3015.2895n 0 3017.0895n 0 3017.5895n 1 3022.0643n 1
+ 3022.5643n 0 3024.3643n 0 3024.8643n 1 3029.1509n 1
+ 3029.6509n 0 3031.4509n 0 3031.9509n 1 3036.0495n 1
+ 3036.5495n 0 3038.3495n 0 3038.8495n 1 3042.7598n 1
+ 3043.2598n 0 3045.0598n 0 3045.5598n 1 3049.2821n 1
+ 3049.7821n 0 3051.5821n 0 3052.0821n 1 3055.6162n 1
+ 3056.1162n 0 3057.9162n 0 3058.4162n 1 3061.7621n 1
+ 3062.2621n 0 3067.0621n 0 3067.5621n 1 3070.7199n 1
+ 3071.2199n 0 3073.0199n 0 3073.5199n 1 3076.4896n 1
+ 3076.9896n 0 3078.7896n 0 3079.2896n 1 3082.0711n 1
+ 3082.5711n 0 3084.3711n 0 3084.8711n 1 3087.4645n 1
+ 3087.9645n 0 3089.7645n 0 3090.2645n 1 3092.6697n 1
+ 3093.1697n 0 3094.9697n 0 3095.4697n 1 3097.6868n 1
+ 3098.1868n 0 3099.9868n 0 3100.4868n 1 3102.5157n 1
+ 3103.0157n 0 3104.8157n 0 3105.3157n 1 3107.1565n 1
+ 3107.6565n 0 3232.4565n 0 3232.9565n 1 3240.6298n 1
+ 3241.1298n 0 3242.9298n 0 3243.4298n 1 3250.9149n 1
+ 3251.4149n 0 3253.2149n 0 3253.7149n 1 3261.0119n 1
+ 3261.5119n 0 3263.3119n 0 3263.8119n 1 3270.9207n 1
+ 3271.4207n 0 3273.2207n 0 3273.7207n 1 3280.6414n 1
+ 3281.1414n 0 3282.9414n 0 3283.4414n 1 3290.1739n 1
+ 3290.6739n 0 3292.4739n 0 3292.9739n 1 3299.5183n 1
+ 3300.0183n 0 3301.8183n 0 3302.3183n 1 3308.6746n 1
+ 3309.1746n 0 3313.9746n 0 3314.4746n 1 3320.6427n 1
+ 3321.1427n 0 3322.9427n 0 3323.4427n 1 3329.4227n 1
+ 3329.9227n 0 3331.7227n 0 3332.2227n 1 3338.0145n 1
+ 3338.5145n 0 3340.3145n 0 3340.8145n 1 3346.4182n 1
+ 3346.9182n 0 3348.7182n 0 3349.2182n 1 3354.6337n 1
+ 3355.1337n 0 3356.9337n 0 3357.4337n 1 3362.6611n 1
+ 3363.1611n 0 3364.9611n 0 3365.4611n 1 3370.5004n 1
+ 3371.0004n 0 3372.8004n 0 3373.3004n 1 3378.1515n 1
+ 3378.6515n 0 3383.4515n 0 3383.9515n 1 3388.6144n 1
+ 3389.1144n 0 3390.9144n 0 3391.4144n 1 3395.8892n 1
+ 3396.3892n 0 3398.1892n 0 3398.6892n 1 3402.9759n 1
+ 3403.4759n 0 3405.2759n 0 3405.7759n 1 3409.8744n 1
+ 3410.3744n 0 3412.1744n 0 3412.6744n 1 3416.5848n 1
+ 3417.0848n 0 3418.8848n 0 3419.3848n 1 3423.1070n 1
+ 3423.6070n 0 3425.4070n 0 3425.9070n 1 3429.4411n 1
+ 3429.9411n 0 3431.7411n 0 3432.2411n 1 3435.5871n 1
+ 3436.0871n 0 3440.8871n 0 3441.3871n 1 3444.5449n 1
+ 3445.0449n 0 3446.8449n 0 3447.3449n 1 3450.3145n 1
+ 3450.8145n 0 3452.6145n 0 3453.1145n 1 3455.8961n 1
+ 3456.3961n 0 3458.1961n 0 3458.6961n 1 3461.2894n 1
+ 3461.7894n 0 3463.5894n 0 3464.0894n 1 3466.4947n 1
+ 3466.9947n 0 3468.7947n 0 3469.2947n 1 3471.5117n 1
+ 3472.0117n 0 3473.8117n 0 3474.3117n 1 3476.3407n 1
+ 3476.8407n 0 3478.6407n 0 3479.1407n 1 3480.9815n 1
+ 3481.4815n 0)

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
echo "running 288 segments"
tran 40p 3481.5n 0 40p
wrdata osc_wave.txt v(osc) v(window) i(vvco) v(vctrl) v(band0) v(band1) v(band2) v(band3) v(band4)
echo "segments written to osc_wave.txt"
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print('cpu_s', '=', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
