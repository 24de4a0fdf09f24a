* interpolator code sources, written by benches/interp_codes.py
* code 0 for 16 periods, then 128 codes of 2 periods each
* the sweep's length, for the deck's control block to read
vsweepstop sweepstop 0 54460.000p
vsel_even0 sel_even0s 0 pwl(0.000p 0 6160.000p 0 6175.000p {vdd} 12560.000p {vdd} 12575.000p 0 18960.000p 0 18975.000p {vdd} 25360.000p {vdd} 25375.000p 0 32060.000p 0 32075.000p {vdd} 38460.000p {vdd} 38475.000p 0 44860.000p 0 44875.000p {vdd} 51260.000p {vdd} 51275.000p 0)
rsel_even0 sel_even0s sel_even0 {100*res_scale}
vsel_even1 sel_even1s 0 pwl(0.000p 0 12560.000p 0 12575.000p {vdd} 25360.000p {vdd} 25375.000p 0 32060.000p 0 32075.000p {vdd} 44860.000p {vdd} 44875.000p 0)
rsel_even1 sel_even1s sel_even1 {100*res_scale}
vsel_odd0 sel_odd0s 0 pwl(0.000p 0 9360.000p 0 9375.000p {vdd} 15760.000p {vdd} 15775.000p 0 22160.000p 0 22175.000p {vdd} 28560.000p {vdd} 28575.000p 0 28860.000p 0 28875.000p {vdd} 35260.000p {vdd} 35275.000p 0 41660.000p 0 41675.000p {vdd} 48060.000p {vdd} 48075.000p 0)
rsel_odd0 sel_odd0s sel_odd0 {100*res_scale}
vsel_odd1 sel_odd1s 0 pwl(0.000p 0 15760.000p 0 15775.000p {vdd} 28560.000p {vdd} 28575.000p 0 28860.000p 0 28875.000p {vdd} 41660.000p {vdd} 41675.000p 0)
rsel_odd1 sel_odd1s sel_odd1 {100*res_scale}
vw0 w0s 0 pwl(0.000p 0 3260.000p 0 3275.000p {vdd} 9260.000p {vdd} 9275.000p 0 9660.000p 0 9675.000p {vdd} 15660.000p {vdd} 15675.000p 0 16060.000p 0 16075.000p {vdd} 22060.000p {vdd} 22075.000p 0 22460.000p 0 22475.000p {vdd} 28460.000p {vdd} 28475.000p 0 28960.000p 0 28975.000p {vdd} 34860.000p {vdd} 34875.000p 0 35360.000p 0 35375.000p {vdd} 41260.000p {vdd} 41275.000p 0 41760.000p 0 41775.000p {vdd} 47660.000p {vdd} 47675.000p 0 48160.000p 0 48175.000p {vdd} 54060.000p {vdd} 54075.000p 0)
rw0 w0s w0 {100*res_scale}
vw1 w1s 0 pwl(0.000p 0 3660.000p 0 3675.000p {vdd} 8860.000p {vdd} 8875.000p 0 10060.000p 0 10075.000p {vdd} 15260.000p {vdd} 15275.000p 0 16460.000p 0 16475.000p {vdd} 21660.000p {vdd} 21675.000p 0 22860.000p 0 22875.000p {vdd} 28060.000p {vdd} 28075.000p 0 29260.000p 0 29275.000p {vdd} 34460.000p {vdd} 34475.000p 0 35660.000p 0 35675.000p {vdd} 40860.000p {vdd} 40875.000p 0 42060.000p 0 42075.000p {vdd} 47260.000p {vdd} 47275.000p 0 48460.000p 0 48475.000p {vdd} 53660.000p {vdd} 53675.000p 0)
rw1 w1s w1 {100*res_scale}
vw2 w2s 0 pwl(0.000p 0 4060.000p 0 4075.000p {vdd} 8460.000p {vdd} 8475.000p 0 10460.000p 0 10475.000p {vdd} 14860.000p {vdd} 14875.000p 0 16860.000p 0 16875.000p {vdd} 21260.000p {vdd} 21275.000p 0 23260.000p 0 23275.000p {vdd} 27660.000p {vdd} 27675.000p 0 29660.000p 0 29675.000p {vdd} 34060.000p {vdd} 34075.000p 0 36060.000p 0 36075.000p {vdd} 40460.000p {vdd} 40475.000p 0 42460.000p 0 42475.000p {vdd} 46860.000p {vdd} 46875.000p 0 48860.000p 0 48875.000p {vdd} 53260.000p {vdd} 53275.000p 0)
rw2 w2s w2 {100*res_scale}
vw3 w3s 0 pwl(0.000p 0 4460.000p 0 4475.000p {vdd} 8060.000p {vdd} 8075.000p 0 10860.000p 0 10875.000p {vdd} 14460.000p {vdd} 14475.000p 0 17260.000p 0 17275.000p {vdd} 20860.000p {vdd} 20875.000p 0 23660.000p 0 23675.000p {vdd} 27260.000p {vdd} 27275.000p 0 30060.000p 0 30075.000p {vdd} 33660.000p {vdd} 33675.000p 0 36460.000p 0 36475.000p {vdd} 40060.000p {vdd} 40075.000p 0 42860.000p 0 42875.000p {vdd} 46460.000p {vdd} 46475.000p 0 49260.000p 0 49275.000p {vdd} 52860.000p {vdd} 52875.000p 0)
rw3 w3s w3 {100*res_scale}
vw4 w4s 0 pwl(0.000p 0 4860.000p 0 4875.000p {vdd} 7660.000p {vdd} 7675.000p 0 11260.000p 0 11275.000p {vdd} 14060.000p {vdd} 14075.000p 0 17660.000p 0 17675.000p {vdd} 20460.000p {vdd} 20475.000p 0 24060.000p 0 24075.000p {vdd} 26860.000p {vdd} 26875.000p 0 30460.000p 0 30475.000p {vdd} 33260.000p {vdd} 33275.000p 0 36860.000p 0 36875.000p {vdd} 39660.000p {vdd} 39675.000p 0 43260.000p 0 43275.000p {vdd} 46060.000p {vdd} 46075.000p 0 49660.000p 0 49675.000p {vdd} 52460.000p {vdd} 52475.000p 0)
rw4 w4s w4 {100*res_scale}
vw5 w5s 0 pwl(0.000p 0 5260.000p 0 5275.000p {vdd} 7260.000p {vdd} 7275.000p 0 11660.000p 0 11675.000p {vdd} 13660.000p {vdd} 13675.000p 0 18060.000p 0 18075.000p {vdd} 20060.000p {vdd} 20075.000p 0 24460.000p 0 24475.000p {vdd} 26460.000p {vdd} 26475.000p 0 30860.000p 0 30875.000p {vdd} 32860.000p {vdd} 32875.000p 0 37260.000p 0 37275.000p {vdd} 39260.000p {vdd} 39275.000p 0 43660.000p 0 43675.000p {vdd} 45660.000p {vdd} 45675.000p 0 50060.000p 0 50075.000p {vdd} 52060.000p {vdd} 52075.000p 0)
rw5 w5s w5 {100*res_scale}
vw6 w6s 0 pwl(0.000p 0 5660.000p 0 5675.000p {vdd} 6860.000p {vdd} 6875.000p 0 12060.000p 0 12075.000p {vdd} 13260.000p {vdd} 13275.000p 0 18460.000p 0 18475.000p {vdd} 19660.000p {vdd} 19675.000p 0 24860.000p 0 24875.000p {vdd} 26060.000p {vdd} 26075.000p 0 31260.000p 0 31275.000p {vdd} 32460.000p {vdd} 32475.000p 0 37660.000p 0 37675.000p {vdd} 38860.000p {vdd} 38875.000p 0 44060.000p 0 44075.000p {vdd} 45260.000p {vdd} 45275.000p 0 50460.000p 0 50475.000p {vdd} 51660.000p {vdd} 51675.000p 0)
rw6 w6s w6 {100*res_scale}
vw7 w7s 0 pwl(0.000p 0 6060.000p 0 6075.000p {vdd} 6460.000p {vdd} 6475.000p 0 12460.000p 0 12475.000p {vdd} 12860.000p {vdd} 12875.000p 0 18860.000p 0 18875.000p {vdd} 19260.000p {vdd} 19275.000p 0 25260.000p 0 25275.000p {vdd} 25660.000p {vdd} 25675.000p 0 31660.000p 0 31675.000p {vdd} 32160.000p {vdd} 32175.000p 0 38060.000p 0 38075.000p {vdd} 38560.000p {vdd} 38575.000p 0 44460.000p 0 44475.000p {vdd} 44960.000p {vdd} 44975.000p 0 50860.000p 0 50875.000p {vdd} 51360.000p {vdd} 51375.000p 0)
rw7 w7s w7 {100*res_scale}
