* clk_timing case runt: written by tests/cases/clk_timing/make_cases.tcl
vddl vdd 0 1.8
vddg vddg 0 1.8
rg vddg 0 450e3
vddd vddd 0 1.8
rd vddd 0 900e3
vclk clk 0 pwl(0 0 49.9000n 0 50.1000n 1.8 174.9000n 1.8 175.1000n 0 299.9000n 0 300.1000n 1.8 424.9000n 1.8 425.1000n 0 549.9000n 0 550.1000n 1.8 674.9000n 1.8 675.1000n 0 799.9000n 0 800.1000n 1.8 924.9000n 1.8 925.1000n 0 1049.9000n 0 1050.1000n 1.8 1174.9000n 1.8 1175.1000n 0 1299.9000n 0 1300.1000n 1.8 1424.9000n 1.8 1425.1000n 0 1549.9000n 0 1550.1000n 1.8 1674.9000n 1.8 1675.1000n 0 1799.9000n 0 1800.1000n 1.8 1924.9000n 1.8 1925.1000n 0 2049.9000n 0 2050.1000n 1.8 2174.9000n 1.8 2175.1000n 0 2299.9000n 0 2300.1000n 1.8 2424.9000n 1.8 2425.1000n 0 2549.9000n 0 2550.1000n 1.8 2674.9000n 1.8 2675.1000n 0 2799.9000n 0 2800.1000n 1.8 2924.9000n 1.8 2925.1000n 0 3049.9000n 0 3050.1000n 1.8 3174.9000n 1.8 3175.1000n 0 3299.9000n 0 3300.1000n 1.8 3424.9000n 1.8 3425.1000n 0 3549.9000n 0 3550.1000n 1.8)
vphi1 phi1 0 pwl(0 0 321.6000n 0 321.8000n 1.8 427.4000n 1.8 427.6000n 0 571.6000n 0 571.8000n 1.8 677.4000n 1.8 677.6000n 0 821.6000n 0 821.8000n 1.8 927.4000n 1.8 927.6000n 0 1071.6000n 0 1071.8000n 1.8 1177.4000n 1.8 1177.6000n 0 1571.6000n 0 1571.8000n 1.8 1677.4000n 1.8 1677.6000n 0 1821.6000n 0 1821.8000n 1.8 1927.4000n 1.8 1927.6000n 0 2071.6000n 0 2071.8000n 1.8 2177.4000n 1.8 2177.6000n 0 2321.6000n 0 2321.8000n 1.8 2427.4000n 1.8 2427.6000n 0 2571.6000n 0 2571.8000n 1.8 2677.4000n 1.8 2677.6000n 0 3071.6000n 0 3071.8000n 1.8 3177.4000n 1.8 3177.6000n 0 3321.6000n 0 3321.8000n 1.8 3427.4000n 1.8 3427.6000n 0)
vphi1b phi1b 0 pwl(0 1.8 321.6000n 1.8 321.8000n 0 427.4000n 0 427.6000n 1.8 571.6000n 1.8 571.8000n 0 677.4000n 0 677.6000n 1.8 821.6000n 1.8 821.8000n 0 927.4000n 0 927.6000n 1.8 1071.6000n 1.8 1071.8000n 0 1177.4000n 0 1177.6000n 1.8 1571.6000n 1.8 1571.8000n 0 1677.4000n 0 1677.6000n 1.8 1821.6000n 1.8 1821.8000n 0 1927.4000n 0 1927.6000n 1.8 2071.6000n 1.8 2071.8000n 0 2177.4000n 0 2177.6000n 1.8 2321.6000n 1.8 2321.8000n 0 2427.4000n 0 2427.6000n 1.8 2571.6000n 1.8 2571.8000n 0 2677.4000n 0 2677.6000n 1.8 3071.6000n 1.8 3071.8000n 0 3177.4000n 0 3177.6000n 1.8 3321.6000n 1.8 3321.8000n 0 3427.4000n 0 3427.6000n 1.8)
vphi1e phi1e 0 pwl(0 0 319.1000n 0 319.3000n 1.8 425.7000n 1.8 425.9000n 0 569.1000n 0 569.3000n 1.8 675.7000n 1.8 675.9000n 0 819.1000n 0 819.3000n 1.8 925.7000n 1.8 925.9000n 0 1069.1000n 0 1069.3000n 1.8 1175.7000n 1.8 1175.9000n 0 1569.1000n 0 1569.3000n 1.8 1675.7000n 1.8 1675.9000n 0 1819.1000n 0 1819.3000n 1.8 1925.7000n 1.8 1925.9000n 0 2069.1000n 0 2069.3000n 1.8 2175.7000n 1.8 2175.9000n 0 2319.1000n 0 2319.3000n 1.8 2425.7000n 1.8 2425.9000n 0 2569.1000n 0 2569.3000n 1.8 2675.7000n 1.8 2675.9000n 0 3069.1000n 0 3069.3000n 1.8 3175.7000n 1.8 3175.9000n 0 3319.1000n 0 3319.3000n 1.8 3425.7000n 1.8 3425.9000n 0)
vphi1eb phi1eb 0 pwl(0 1.8 319.1000n 1.8 319.3000n 0 425.7000n 0 425.9000n 1.8 569.1000n 1.8 569.3000n 0 675.7000n 0 675.9000n 1.8 819.1000n 1.8 819.3000n 0 925.7000n 0 925.9000n 1.8 1069.1000n 1.8 1069.3000n 0 1175.7000n 0 1175.9000n 1.8 1569.1000n 1.8 1569.3000n 0 1675.7000n 0 1675.9000n 1.8 1819.1000n 1.8 1819.3000n 0 1925.7000n 0 1925.9000n 1.8 2069.1000n 1.8 2069.3000n 0 2175.7000n 0 2175.9000n 1.8 2319.1000n 1.8 2319.3000n 0 2425.7000n 0 2425.9000n 1.8 2569.1000n 1.8 2569.3000n 0 2675.7000n 0 2675.9000n 1.8 3069.1000n 1.8 3069.3000n 0 3175.7000n 0 3175.9000n 1.8 3319.1000n 1.8 3319.3000n 0 3425.7000n 0 3425.9000n 1.8)
vphi2 phi2 0 pwl(0 0 432.9000n 0 433.1000n 1.8 565.9000n 1.8 566.1000n 0 682.9000n 0 683.1000n 1.8 815.9000n 1.8 816.1000n 0 932.9000n 0 933.1000n 1.8 1065.9000n 1.8 1066.1000n 0 1682.9000n 0 1683.1000n 1.8 1815.9000n 1.8 1816.1000n 0 1932.9000n 0 1933.1000n 1.8 2065.9000n 1.8 2066.1000n 0 2182.9000n 0 2183.1000n 1.8 2315.9000n 1.8 2316.1000n 0 2432.9000n 0 2433.1000n 1.8 2565.9000n 1.8 2566.1000n 0 3182.9000n 0 3183.1000n 1.8 3315.9000n 1.8 3316.1000n 0)
vphi2b phi2b 0 pwl(0 1.8 432.9000n 1.8 433.1000n 0 565.9000n 0 566.1000n 1.8 682.9000n 1.8 683.1000n 0 815.9000n 0 816.1000n 1.8 932.9000n 1.8 933.1000n 0 1065.9000n 0 1066.1000n 1.8 1682.9000n 1.8 1683.1000n 0 1815.9000n 0 1816.1000n 1.8 1932.9000n 1.8 1933.1000n 0 2065.9000n 0 2066.1000n 1.8 2182.9000n 1.8 2183.1000n 0 2315.9000n 0 2316.1000n 1.8 2432.9000n 1.8 2433.1000n 0 2565.9000n 0 2566.1000n 1.8 3182.9000n 1.8 3183.1000n 0 3315.9000n 0 3316.1000n 1.8)
vphi2e phi2e 0 pwl(0 0 430.4000n 0 430.6000n 1.8 563.9000n 1.8 564.1000n 0 680.4000n 0 680.6000n 1.8 813.9000n 1.8 814.1000n 0 930.4000n 0 930.6000n 1.8 1063.9000n 1.8 1064.1000n 0 1177.9000n 0 1178.1000n 1.8 1178.7000n 1.8 1178.9000n 0 1680.4000n 0 1680.6000n 1.8 1813.9000n 1.8 1814.1000n 0 1930.4000n 0 1930.6000n 1.8 2063.9000n 1.8 2064.1000n 0 2180.4000n 0 2180.6000n 1.8 2313.9000n 1.8 2314.1000n 0 2430.4000n 0 2430.6000n 1.8 2563.9000n 1.8 2564.1000n 0 3180.4000n 0 3180.6000n 1.8 3313.9000n 1.8 3314.1000n 0)
vphi2eb phi2eb 0 pwl(0 1.8 430.4000n 1.8 430.6000n 0 563.9000n 0 564.1000n 1.8 680.4000n 1.8 680.6000n 0 813.9000n 0 814.1000n 1.8 930.4000n 1.8 930.6000n 0 1063.9000n 0 1064.1000n 1.8 1177.9000n 1.8 1178.1000n 0 1178.7000n 0 1178.9000n 1.8 1680.4000n 1.8 1680.6000n 0 1813.9000n 0 1814.1000n 1.8 1930.4000n 1.8 1930.6000n 0 2063.9000n 0 2064.1000n 1.8 2180.4000n 1.8 2180.6000n 0 2313.9000n 0 2314.1000n 1.8 2430.4000n 1.8 2430.6000n 0 2563.9000n 0 2564.1000n 1.8 3180.4000n 1.8 3180.6000n 0 3313.9000n 0 3314.1000n 1.8)
vstrobe strobe 0 pwl(0 0 550.2000n 0 550.4000n 1.8 675.1000n 1.8 675.3000n 0 800.2000n 0 800.4000n 1.8 925.1000n 1.8 925.3000n 0 1050.2000n 0 1050.4000n 1.8 1175.1000n 1.8 1175.3000n 0 1800.2000n 0 1800.4000n 1.8 1925.1000n 1.8 1925.3000n 0 2050.2000n 0 2050.4000n 1.8 2175.1000n 1.8 2175.3000n 0 2300.2000n 0 2300.4000n 1.8 2425.1000n 1.8 2425.3000n 0 2550.2000n 0 2550.4000n 1.8 2675.1000n 1.8 2675.3000n 0 3300.2000n 0 3300.4000n 1.8 3425.1000n 1.8 3425.3000n 0)
vstrobeb strobeb 0 pwl(0 1.8 550.2000n 1.8 550.4000n 0 675.1000n 0 675.3000n 1.8 800.2000n 1.8 800.4000n 0 925.1000n 0 925.3000n 1.8 1050.2000n 1.8 1050.4000n 0 1175.1000n 0 1175.3000n 1.8 1800.2000n 1.8 1800.4000n 0 1925.1000n 0 1925.3000n 1.8 2050.2000n 1.8 2050.4000n 0 2175.1000n 0 2175.3000n 1.8 2300.2000n 1.8 2300.4000n 0 2425.1000n 0 2425.3000n 1.8 2550.2000n 1.8 2550.4000n 0 2675.1000n 0 2675.3000n 1.8 3300.2000n 1.8 3300.4000n 0 3425.1000n 0 3425.3000n 1.8)
vstep2 step2 0 pwl(0 0 925.2000n 0 925.7000n 1.8 1175.2000n 1.8 1175.7000n 0 2175.2000n 0 2175.7000n 1.8 2425.2000n 1.8 2425.7000n 0)
vrst2 rst2 0 pwl(0 1.8 675.4000n 1.8 675.9000n 0 1175.4000n 0 1175.9000n 1.8 1925.4000n 1.8 1925.9000n 0 2425.4000n 0 2425.9000n 1.8)
vd2 d2 0 pwl(0 0 925.6000n 0 926.1000n 1.8 1175.6000n 1.8 1176.1000n 0 1925.6000n 0 1926.1000n 1.8 2175.6000n 1.8 2176.1000n 0 2425.6000n 0 2426.1000n 1.8 2675.6000n 1.8 2676.1000n 0)
