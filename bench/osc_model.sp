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
vctrl_source vctrl_drive 0 pwl(0.0000n 0.45 381.1382n 0.45 382.1382n 0.525 750.7981n 0.525
+ 751.7981n 0.6 1110.1404n 0.6 1111.1404n 0.675 1460.1581n 0.675
+ 1461.1581n 0.75)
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
+ 381.2382n {vdd} 476.3526n {vdd} 476.4526n 0 488.3387n 0
+ 488.4387n {vdd} 500.0965n {vdd} 500.1965n 0 511.6262n 0
+ 511.7262n {vdd} 522.9276n {vdd} 523.0276n 0 534.0008n 0
+ 534.1008n {vdd} 544.8458n {vdd} 544.9458n 0 555.4626n 0
+ 555.5626n {vdd} 568.8511n {vdd} 568.9511n 0 579.0114n 0
+ 579.1114n {vdd} 588.9435n {vdd} 589.0435n 0 598.6474n 0
+ 598.7474n {vdd} 608.1230n {vdd} 608.2230n 0 617.3705n 0
+ 617.4705n {vdd} 626.3897n {vdd} 626.4897n 0 635.1807n 0
+ 635.2807n {vdd} 646.7434n {vdd} 646.8434n 0 655.0780n 0
+ 655.1780n {vdd} 663.1843n {vdd} 663.2843n 0 671.0624n 0
+ 671.1624n {vdd} 678.7122n {vdd} 678.8122n 0 686.1339n 0
+ 686.2339n {vdd} 693.3273n {vdd} 693.4273n 0 700.2925n 0
+ 700.3925n {vdd} 710.0295n {vdd} 710.1295n 0 716.5382n 0
+ 716.6382n {vdd} 722.8188n {vdd} 722.9188n 0 728.8711n 0
+ 728.9711n {vdd} 734.6952n {vdd} 734.7952n 0 740.2910n 0
+ 740.3910n {vdd} 745.6587n {vdd} 745.7587n 0 750.7981n 0
+ 750.8981n {vdd} 845.5111n {vdd} 845.6111n 0 857.0075n 0
+ 857.1075n {vdd} 868.2872n {vdd} 868.3872n 0 879.3501n 0
+ 879.4501n {vdd} 890.1964n {vdd} 890.2964n 0 900.8261n 0
+ 900.9261n {vdd} 911.2390n {vdd} 911.3390n 0 921.4353n 0
+ 921.5353n {vdd} 934.4148n {vdd} 934.5148n 0 944.1777n 0
+ 944.2777n {vdd} 953.7239n {vdd} 953.8239n 0 963.0534n 0
+ 963.1534n {vdd} 972.1663n {vdd} 972.2663n 0 981.0624n 0
+ 981.1624n {vdd} 989.7419n {vdd} 989.8419n 0 998.2047n 0
+ 998.3047n {vdd} 1009.4508n {vdd} 1009.5508n 0 1017.4802n 0
+ 1017.5802n {vdd} 1025.2929n {vdd} 1025.3929n 0 1032.8890n 0
+ 1032.9890n {vdd} 1040.2684n {vdd} 1040.3684n 0 1047.4310n 0
+ 1047.5310n {vdd} 1054.3771n {vdd} 1054.4771n 0 1061.1064n 0
+ 1061.2064n {vdd} 1070.6190n {vdd} 1070.7190n 0 1076.9150n 0
+ 1077.0150n {vdd} 1082.9942n {vdd} 1083.0942n 0 1088.8568n 0
+ 1088.9568n {vdd} 1094.5027n {vdd} 1094.6027n 0 1099.9320n 0
+ 1100.0320n {vdd} 1105.1445n {vdd} 1105.2445n 0 1110.1404n 0
+ 1110.2404n {vdd} 1204.4004n {vdd} 1204.5004n 0 1215.4541n 0
+ 1215.5541n {vdd} 1226.3016n {vdd} 1226.4016n 0 1236.9428n 0
+ 1237.0428n {vdd} 1247.3778n {vdd} 1247.4778n 0 1257.6065n 0
+ 1257.7065n {vdd} 1267.6290n {vdd} 1267.7290n 0 1277.4452n 0
+ 1277.5452n {vdd} 1290.0552n {vdd} 1290.1552n 0 1299.4589n 0
+ 1299.5589n {vdd} 1308.6564n {vdd} 1308.7564n 0 1317.6476n 0
+ 1317.7476n {vdd} 1326.4325n {vdd} 1326.5325n 0 1335.0112n 0
+ 1335.1112n {vdd} 1343.3836n {vdd} 1343.4836n 0 1351.5498n 0
+ 1351.6498n {vdd} 1362.5097n {vdd} 1362.6097n 0 1370.2634n 0
+ 1370.3634n {vdd} 1377.8108n {vdd} 1377.9108n 0 1385.1520n 0
+ 1385.2520n {vdd} 1392.2869n {vdd} 1392.3869n 0 1399.2156n 0
+ 1399.3156n {vdd} 1405.9380n {vdd} 1406.0380n 0 1412.4541n 0
+ 1412.5541n {vdd} 1421.7640n {vdd} 1421.8640n 0 1427.8676n 0
+ 1427.9676n {vdd} 1433.7650n {vdd} 1433.8650n 0 1439.4561n 0
+ 1439.5561n {vdd} 1444.9410n {vdd} 1445.0410n 0 1450.2196n 0
+ 1450.3196n {vdd} 1455.2920n {vdd} 1455.3920n 0 1460.1581n 0
+ 1460.2581n {vdd} 1554.0067n {vdd} 1554.1067n 0 1564.6585n 0
+ 1564.7585n {vdd} 1575.1135n {vdd} 1575.2135n 0 1585.3717n 0
+ 1585.4717n {vdd} 1595.4331n {vdd} 1595.5331n 0 1605.2978n 0
+ 1605.3978n {vdd} 1614.9656n {vdd} 1615.0656n 0 1624.4367n 0
+ 1624.5367n {vdd} 1636.7110n {vdd} 1636.8110n 0 1645.7885n 0
+ 1645.8885n {vdd} 1654.6693n {vdd} 1654.7693n 0 1663.3532n 0
+ 1663.4532n {vdd} 1671.8404n {vdd} 1671.9404n 0 1680.1308n 0
+ 1680.2308n {vdd} 1688.2244n {vdd} 1688.3244n 0 1696.1212n 0
+ 1696.2212n {vdd} 1706.8212n {vdd} 1706.9212n 0 1714.3245n 0
+ 1714.4245n {vdd} 1721.6309n {vdd} 1721.7309n 0 1728.7406n 0
+ 1728.8406n {vdd} 1735.6535n {vdd} 1735.7535n 0 1742.3696n 0
+ 1742.4696n {vdd} 1748.8890n {vdd} 1748.9890n 0 1755.2115n 0
+ 1755.3115n {vdd} 1764.3373n {vdd} 1764.4373n 0 1770.2663n 0
+ 1770.3663n {vdd} 1775.9985n {vdd} 1776.0985n 0 1781.5339n 0
+ 1781.6339n {vdd} 1786.8725n {vdd} 1786.9725n 0 1792.0143n 0
+ 1792.1143n {vdd} 1796.9594n {vdd} 1797.0594n 0)
vbit1 bit1_in 0 pwl(0.0000n {vdd} 108.3029n {vdd} 108.4029n 0 132.6416n 0
+ 132.7416n {vdd} 156.0161n {vdd} 156.1161n 0 178.4263n 0
+ 178.5263n {vdd} 202.8723n {vdd} 202.9723n 0 223.3540n 0
+ 223.4540n {vdd} 242.8715n {vdd} 242.9715n 0 261.4248n 0
+ 261.5248n {vdd} 282.0138n {vdd} 282.1138n 0 298.6386n 0
+ 298.7386n {vdd} 314.2991n {vdd} 314.3991n 0 328.9954n 0
+ 329.0954n {vdd} 345.7275n {vdd} 345.8275n 0 358.4953n 0
+ 358.5953n {vdd} 370.2989n {vdd} 370.3989n 0 381.1382n 0
+ 381.2382n {vdd} 488.3387n {vdd} 488.4387n 0 511.6262n 0
+ 511.7262n {vdd} 534.0008n {vdd} 534.1008n 0 555.4626n 0
+ 555.5626n {vdd} 579.0114n {vdd} 579.1114n 0 598.6474n 0
+ 598.7474n {vdd} 617.3705n {vdd} 617.4705n 0 635.1807n 0
+ 635.2807n {vdd} 655.0780n {vdd} 655.1780n 0 671.0624n 0
+ 671.1624n {vdd} 686.1339n {vdd} 686.2339n 0 700.2925n 0
+ 700.3925n {vdd} 716.5382n {vdd} 716.6382n 0 728.8711n 0
+ 728.9711n {vdd} 740.2910n {vdd} 740.3910n 0 750.7981n 0
+ 750.8981n {vdd} 857.0075n {vdd} 857.1075n 0 879.3501n 0
+ 879.4501n {vdd} 900.8261n {vdd} 900.9261n 0 921.4353n 0
+ 921.5353n {vdd} 944.1777n {vdd} 944.2777n 0 963.0534n 0
+ 963.1534n {vdd} 981.0624n {vdd} 981.1624n 0 998.2047n 0
+ 998.3047n {vdd} 1017.4802n {vdd} 1017.5802n 0 1032.8890n 0
+ 1032.9890n {vdd} 1047.4310n {vdd} 1047.5310n 0 1061.1064n 0
+ 1061.2064n {vdd} 1076.9150n {vdd} 1077.0150n 0 1088.8568n 0
+ 1088.9568n {vdd} 1099.9320n {vdd} 1100.0320n 0 1110.1404n 0
+ 1110.2404n {vdd} 1215.4541n {vdd} 1215.5541n 0 1236.9428n 0
+ 1237.0428n {vdd} 1257.6065n {vdd} 1257.7065n 0 1277.4452n 0
+ 1277.5452n {vdd} 1299.4589n {vdd} 1299.5589n 0 1317.6476n 0
+ 1317.7476n {vdd} 1335.0112n {vdd} 1335.1112n 0 1351.5498n 0
+ 1351.6498n {vdd} 1370.2634n {vdd} 1370.3634n 0 1385.1520n 0
+ 1385.2520n {vdd} 1399.2156n {vdd} 1399.3156n 0 1412.4541n 0
+ 1412.5541n {vdd} 1427.8676n {vdd} 1427.9676n 0 1439.4561n 0
+ 1439.5561n {vdd} 1450.2196n {vdd} 1450.3196n 0 1460.1581n 0
+ 1460.2581n {vdd} 1564.6585n {vdd} 1564.7585n 0 1585.3717n 0
+ 1585.4717n {vdd} 1605.2978n {vdd} 1605.3978n 0 1624.4367n 0
+ 1624.5367n {vdd} 1645.7885n {vdd} 1645.8885n 0 1663.3532n 0
+ 1663.4532n {vdd} 1680.1308n {vdd} 1680.2308n 0 1696.1212n 0
+ 1696.2212n {vdd} 1714.3245n {vdd} 1714.4245n 0 1728.7406n 0
+ 1728.8406n {vdd} 1742.3696n {vdd} 1742.4696n 0 1755.2115n 0
+ 1755.3115n {vdd} 1770.2663n {vdd} 1770.3663n 0 1781.5339n 0
+ 1781.6339n {vdd} 1792.0143n {vdd} 1792.1143n 0)
vbit2 bit2_in 0 pwl(0.0000n {vdd} 132.6416n {vdd} 132.7416n 0 178.4263n 0
+ 178.5263n {vdd} 223.3540n {vdd} 223.4540n 0 261.4248n 0
+ 261.5248n {vdd} 298.6386n {vdd} 298.7386n 0 328.9954n 0
+ 329.0954n {vdd} 358.4953n {vdd} 358.5953n 0 381.1382n 0
+ 381.2382n {vdd} 511.6262n {vdd} 511.7262n 0 555.4626n 0
+ 555.5626n {vdd} 598.6474n {vdd} 598.7474n 0 635.1807n 0
+ 635.2807n {vdd} 671.0624n {vdd} 671.1624n 0 700.2925n 0
+ 700.3925n {vdd} 728.8711n {vdd} 728.9711n 0 750.7981n 0
+ 750.8981n {vdd} 879.3501n {vdd} 879.4501n 0 921.4353n 0
+ 921.5353n {vdd} 963.0534n {vdd} 963.1534n 0 998.2047n 0
+ 998.3047n {vdd} 1032.8890n {vdd} 1032.9890n 0 1061.1064n 0
+ 1061.2064n {vdd} 1088.8568n {vdd} 1088.9568n 0 1110.1404n 0
+ 1110.2404n {vdd} 1236.9428n {vdd} 1237.0428n 0 1277.4452n 0
+ 1277.5452n {vdd} 1317.6476n {vdd} 1317.7476n 0 1351.5498n 0
+ 1351.6498n {vdd} 1385.1520n {vdd} 1385.2520n 0 1412.4541n 0
+ 1412.5541n {vdd} 1439.4561n {vdd} 1439.5561n 0 1460.1581n 0
+ 1460.2581n {vdd} 1585.3717n {vdd} 1585.4717n 0 1624.4367n 0
+ 1624.5367n {vdd} 1663.3532n {vdd} 1663.4532n 0 1696.1212n 0
+ 1696.2212n {vdd} 1728.7406n {vdd} 1728.8406n 0 1755.2115n 0
+ 1755.3115n {vdd} 1781.5339n {vdd} 1781.6339n 0)
vbit3 bit3_in 0 pwl(0.0000n {vdd} 178.4263n {vdd} 178.5263n 0 261.4248n 0
+ 261.5248n {vdd} 328.9954n {vdd} 329.0954n 0 381.1382n 0
+ 381.2382n {vdd} 555.4626n {vdd} 555.5626n 0 635.1807n 0
+ 635.2807n {vdd} 700.2925n {vdd} 700.3925n 0 750.7981n 0
+ 750.8981n {vdd} 921.4353n {vdd} 921.5353n 0 998.2047n 0
+ 998.3047n {vdd} 1061.1064n {vdd} 1061.2064n 0 1110.1404n 0
+ 1110.2404n {vdd} 1277.4452n {vdd} 1277.5452n 0 1351.5498n 0
+ 1351.6498n {vdd} 1412.4541n {vdd} 1412.5541n 0 1460.1581n 0
+ 1460.2581n {vdd} 1624.4367n {vdd} 1624.5367n 0 1696.1212n 0
+ 1696.2212n {vdd} 1755.2115n {vdd} 1755.3115n 0)
vbit4 bit4_in 0 pwl(0.0000n {vdd} 261.4248n {vdd} 261.5248n 0 381.1382n 0
+ 381.2382n {vdd} 635.1807n {vdd} 635.2807n 0 750.7981n 0
+ 750.8981n {vdd} 998.2047n {vdd} 998.3047n 0 1110.1404n 0
+ 1110.2404n {vdd} 1351.5498n {vdd} 1351.6498n 0 1460.1581n 0
+ 1460.2581n {vdd} 1696.1212n {vdd} 1696.2212n 0)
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
+ 381.0882n 0 465.8882n 0 466.3882n 1 475.8026n 1
+ 476.3026n 0 478.1026n 0 478.6026n 1 487.7887n 1
+ 488.2887n 0 490.0887n 0 490.5887n 1 499.5465n 1
+ 500.0465n 0 501.8465n 0 502.3465n 1 511.0762n 1
+ 511.5762n 0 513.3762n 0 513.8762n 1 522.3776n 1
+ 522.8776n 0 524.6776n 0 525.1776n 1 533.4508n 1
+ 533.9508n 0 535.7508n 0 536.2508n 1 544.2958n 1
+ 544.7958n 0 546.5958n 0 547.0958n 1 554.9126n 1
+ 555.4126n 0 560.2126n 0 560.7126n 1 568.3011n 1
+ 568.8011n 0 570.6011n 0 571.1011n 1 578.4614n 1
+ 578.9614n 0 580.7614n 0 581.2614n 1 588.3935n 1
+ 588.8935n 0 590.6935n 0 591.1935n 1 598.0974n 1
+ 598.5974n 0 600.3974n 0 600.8974n 1 607.5730n 1
+ 608.0730n 0 609.8730n 0 610.3730n 1 616.8205n 1
+ 617.3205n 0 619.1205n 0 619.6205n 1 625.8397n 1
+ 626.3397n 0 628.1397n 0 628.6397n 1 634.6307n 1
+ 635.1307n 0 639.9307n 0 640.4307n 1 646.1934n 1
+ 646.6934n 0 648.4934n 0 648.9934n 1 654.5280n 1
+ 655.0280n 0 656.8280n 0 657.3280n 1 662.6343n 1
+ 663.1343n 0 664.9343n 0 665.4343n 1 670.5124n 1
+ 671.0124n 0 672.8124n 0 673.3124n 1 678.1622n 1
+ 678.6622n 0 680.4622n 0 680.9622n 1 685.5839n 1
+ 686.0839n 0 687.8839n 0 688.3839n 1 692.7773n 1
+ 693.2773n 0 695.0773n 0 695.5773n 1 699.7425n 1
+ 700.2425n 0 705.0425n 0 705.5425n 1 709.4795n 1
+ 709.9795n 0 711.7795n 0 712.2795n 1 715.9882n 1
+ 716.4882n 0 718.2882n 0 718.7882n 1 722.2688n 1
+ 722.7688n 0 724.5688n 0 725.0688n 1 728.3211n 1
+ 728.8211n 0 730.6211n 0 731.1211n 1 734.1452n 1
+ 734.6452n 0 736.4452n 0 736.9452n 1 739.7410n 1
+ 740.2410n 0 742.0410n 0 742.5410n 1 745.1087n 1
+ 745.6087n 0 747.4087n 0 747.9087n 1 750.2481n 1
+ 750.7481n 0 835.5481n 0 836.0481n 1 844.9611n 1
+ 845.4611n 0 847.2611n 0 847.7611n 1 856.4575n 1
+ 856.9575n 0 858.7575n 0 859.2575n 1 867.7372n 1
+ 868.2372n 0 870.0372n 0 870.5372n 1 878.8001n 1
+ 879.3001n 0 881.1001n 0 881.6001n 1 889.6464n 1
+ 890.1464n 0 891.9464n 0 892.4464n 1 900.2761n 1
+ 900.7761n 0 902.5761n 0 903.0761n 1 910.6890n 1
+ 911.1890n 0 912.9890n 0 913.4890n 1 920.8853n 1
+ 921.3853n 0 926.1853n 0 926.6853n 1 933.8648n 1
+ 934.3648n 0 936.1648n 0 936.6648n 1 943.6277n 1
+ 944.1277n 0 945.9277n 0 946.4277n 1 953.1739n 1
+ 953.6739n 0 955.4739n 0 955.9739n 1 962.5034n 1
+ 963.0034n 0 964.8034n 0 965.3034n 1 971.6163n 1
+ 972.1163n 0 973.9163n 0 974.4163n 1 980.5124n 1
+ 981.0124n 0 982.8124n 0 983.3124n 1 989.1919n 1
+ 989.6919n 0 991.4919n 0 991.9919n 1 997.6547n 1
+ 998.1547n 0 1002.9547n 0 1003.4547n 1 1008.9008n 1
+ 1009.4008n 0 1011.2008n 0 1011.7008n 1 1016.9302n 1
+ 1017.4302n 0 1019.2302n 0 1019.7302n 1 1024.7429n 1
+ 1025.2429n 0 1027.0429n 0 1027.5429n 1 1032.3390n 1
+ 1032.8390n 0 1034.6390n 0 1035.1390n 1 1039.7184n 1
+ 1040.2184n 0 1042.0184n 0 1042.5184n 1 1046.8810n 1
+ 1047.3810n 0 1049.1810n 0 1049.6810n 1 1053.8271n 1
+ 1054.3271n 0 1056.1271n 0 1056.6271n 1 1060.5564n 1
+ 1061.0564n 0 1065.8564n 0 1066.3564n 1 1070.0690n 1
+ 1070.5690n 0 1072.3690n 0 1072.8690n 1 1076.3650n 1
+ 1076.8650n 0 1078.6650n 0 1079.1650n 1 1082.4442n 1
+ 1082.9442n 0 1084.7442n 0 1085.2442n 1 1088.3068n 1
+ 1088.8068n 0 1090.6068n 0 1091.1068n 1 1093.9527n 1
+ 1094.4527n 0 1096.2527n 0 1096.7527n 1 1099.3820n 1
+ 1099.8820n 0 1101.6820n 0 1102.1820n 1 1104.5945n 1
+ 1105.0945n 0 1106.8945n 0 1107.3945n 1 1109.5904n 1
+ 1110.0904n 0 1194.8904n 0 1195.3904n 1 1203.8504n 1
+ 1204.3504n 0 1206.1504n 0 1206.6504n 1 1214.9041n 1
+ 1215.4041n 0 1217.2041n 0 1217.7041n 1 1225.7516n 1
+ 1226.2516n 0 1228.0516n 0 1228.5516n 1 1236.3928n 1
+ 1236.8928n 0 1238.6928n 0 1239.1928n 1 1246.8278n 1
+ 1247.3278n 0 1249.1278n 0 1249.6278n 1 1257.0565n 1
+ 1257.5565n 0 1259.3565n 0 1259.8565n 1 1267.0790n 1
+ 1267.5790n 0 1269.3790n 0 1269.8790n 1 1276.8952n 1
+ 1277.3952n 0 1282.1952n 0 1282.6952n 1 1289.5052n 1
+ 1290.0052n 0 1291.8052n 0 1292.3052n 1 1298.9089n 1
+ 1299.4089n 0 1301.2089n 0 1301.7089n 1 1308.1064n 1
+ 1308.6064n 0 1310.4064n 0 1310.9064n 1 1317.0976n 1
+ 1317.5976n 0 1319.3976n 0 1319.8976n 1 1325.8825n 1
+ 1326.3825n 0 1328.1825n 0 1328.6825n 1 1334.4612n 1
+ 1334.9612n 0 1336.7612n 0 1337.2612n 1 1342.8336n 1
+ 1343.3336n 0 1345.1336n 0 1345.6336n 1 1350.9998n 1
+ 1351.4998n 0 1356.2998n 0 1356.7998n 1 1361.9597n 1
+ 1362.4597n 0 1364.2597n 0 1364.7597n 1 1369.7134n 1
+ 1370.2134n 0 1372.0134n 0 1372.5134n 1 1377.2608n 1
+ 1377.7608n 0 1379.5608n 0 1380.0608n 1 1384.6020n 1
+ 1385.1020n 0 1386.9020n 0 1387.4020n 1 1391.7369n 1
+ 1392.2369n 0 1394.0369n 0 1394.5369n 1 1398.6656n 1
+ 1399.1656n 0 1400.9656n 0 1401.4656n 1 1405.3880n 1
+ 1405.8880n 0 1407.6880n 0 1408.1880n 1 1411.9041n 1
+ 1412.4041n 0 1417.2041n 0 1417.7041n 1 1421.2140n 1
+ 1421.7140n 0 1423.5140n 0 1424.0140n 1 1427.3176n 1
+ 1427.8176n 0 1429.6176n 0 1430.1176n 1 1433.2150n 1
+ 1433.7150n 0 1435.5150n 0 1436.0150n 1 1438.9061n 1
+ 1439.4061n 0 1441.2061n 0 1441.7061n 1 1444.3910n 1
+ 1444.8910n 0 1446.6910n 0 1447.1910n 1 1449.6696n 1
+ 1450.1696n 0 1451.9696n 0 1452.4696n 1 1454.7420n 1
+ 1455.2420n 0 1457.0420n 0 1457.5420n 1 1459.6081n 1
+ 1460.1081n 0 1544.9081n 0 1545.4081n 1 1553.4567n 1
+ 1553.9567n 0 1555.7567n 0 1556.2567n 1 1564.1085n 1
+ 1564.6085n 0 1566.4085n 0 1566.9085n 1 1574.5635n 1
+ 1575.0635n 0 1576.8635n 0 1577.3635n 1 1584.8217n 1
+ 1585.3217n 0 1587.1217n 0 1587.6217n 1 1594.8831n 1
+ 1595.3831n 0 1597.1831n 0 1597.6831n 1 1604.7478n 1
+ 1605.2478n 0 1607.0478n 0 1607.5478n 1 1614.4156n 1
+ 1614.9156n 0 1616.7156n 0 1617.2156n 1 1623.8867n 1
+ 1624.3867n 0 1629.1867n 0 1629.6867n 1 1636.1610n 1
+ 1636.6610n 0 1638.4610n 0 1638.9610n 1 1645.2385n 1
+ 1645.7385n 0 1647.5385n 0 1648.0385n 1 1654.1193n 1
+ 1654.6193n 0 1656.4193n 0 1656.9193n 1 1662.8032n 1
+ 1663.3032n 0 1665.1032n 0 1665.6032n 1 1671.2904n 1
+ 1671.7904n 0 1673.5904n 0 1674.0904n 1 1679.5808n 1
+ 1680.0808n 0 1681.8808n 0 1682.3808n 1 1687.6744n 1
+ 1688.1744n 0 1689.9744n 0 1690.4744n 1 1695.5712n 1
+ 1696.0712n 0 1700.8712n 0 1701.3712n 1 1706.2712n 1
+ 1706.7712n 0 1708.5712n 0 1709.0712n 1 1713.7745n 1
+ 1714.2745n 0 1716.0745n 0 1716.5745n 1 1721.0809n 1
+ 1721.5809n 0 1723.3809n 0 1723.8809n 1 1728.1906n 1
+ 1728.6906n 0 1730.4906n 0 1730.9906n 1 1735.1035n 1
+ 1735.6035n 0 1737.4035n 0 1737.9035n 1 1741.8196n 1
+ 1742.3196n 0 1744.1196n 0 1744.6196n 1 1748.3390n 1
+ 1748.8390n 0 1750.6390n 0 1751.1390n 1 1754.6615n 1
+ 1755.1615n 0 1759.9615n 0 1760.4615n 1 1763.7873n 1
+ 1764.2873n 0 1766.0873n 0 1766.5873n 1 1769.7163n 1
+ 1770.2163n 0 1772.0163n 0 1772.5163n 1 1775.4485n 1
+ 1775.9485n 0 1777.7485n 0 1778.2485n 1 1780.9839n 1
+ 1781.4839n 0 1783.2839n 0 1783.7839n 1 1786.3225n 1
+ 1786.8225n 0 1788.6225n 0 1789.1225n 1 1791.4643n 1
+ 1791.9643n 0 1793.7643n 0 1794.2643n 1 1796.4094n 1
+ 1796.9094n 0 1798.7094n 0 1799.2094n 1 1801.1577n 1
+ 1801.6577n 0)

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
echo "running 160 segments"
tran 40p 1801.7n 0 40p
wrdata osc_wave.txt v(osc) v(window) i(vvco) v(vctrl) v(band0) v(band1) v(band2) v(band3) v(band4)
echo "segments written to osc_wave.txt"
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print('cpu_s', '=', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
