* pi_core phase against code in the forwarded clock path

* supplies, one per cell
vfe vfe 0 {vdd}
vddpp vddpp 0 {vdd}
vddpi vddpi 0 {vdd}
vddpob vddpob 0 {vdd}
vbias vbias 0 {vdd}
vlog vlog 0 {vdd}

* bench reference current into the bias cell, 100 um bias lines
iiref vbias iref 50u
xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vbias 0 bias
xw_ibc ib_fe_c 0 cparasitic c=15f
xw_ibpp ib_pp 0 cparasitic c=15f
xw_ibpib ib_pib 0 cparasitic c=15f
xw_ibpi ib_pi 0 cparasitic c=15f
xw_ibpob ib_pob 0 cparasitic c=15f

* enable and park from kit tie cells
xtie_hi hi vlog 0 sg13g2_tiehi
xtie_lo lo vlog 0 sg13g2_tielo

* forwarded clock at the SST: 1 GHz from 2 ns, 0 to 1.2 V, 40 ps 20-80 % edges,
* 50 ohm per side
* Both lines start at mid level, the running clock's mean, so the AC couplings begin
* near their settled charge and the sweep can start 14 ns after the clock.
vcp cp 0 ac 0.5 pwl(0 {vdd/2} 2n {vdd/2} 2.067n {vdd} 2.500n {vdd} 2.567n 0 3.000n 0 3.067n {vdd} 3.500n {vdd}
+ 3.567n 0 4.000n 0 4.067n {vdd} 4.500n {vdd} 4.567n 0 5.000n 0 5.067n {vdd} 5.500n {vdd}
+ 5.567n 0 6.000n 0 6.067n {vdd} 6.500n {vdd} 6.567n 0 7.000n 0 7.067n {vdd} 7.500n {vdd}
+ 7.567n 0 8.000n 0 8.067n {vdd} 8.500n {vdd} 8.567n 0 9.000n 0 9.067n {vdd} 9.500n {vdd}
+ 9.567n 0 10.000n 0 10.067n {vdd} 10.500n {vdd} 10.567n 0 11.000n 0 11.067n {vdd} 11.500n {vdd}
+ 11.567n 0 12.000n 0 12.067n {vdd} 12.500n {vdd} 12.567n 0 13.000n 0 13.067n {vdd} 13.500n {vdd}
+ 13.567n 0 14.000n 0 14.067n {vdd} 14.500n {vdd} 14.567n 0 15.000n 0 15.067n {vdd} 15.500n {vdd}
+ 15.567n 0 16.000n 0 16.067n {vdd} 16.500n {vdd} 16.567n 0 17.000n 0 17.067n {vdd} 17.500n {vdd}
+ 17.567n 0 18.000n 0 18.067n {vdd} 18.500n {vdd} 18.567n 0 19.000n 0 19.067n {vdd} 19.500n {vdd}
+ 19.567n 0 20.000n 0 20.067n {vdd} 20.500n {vdd} 20.567n 0 21.000n 0 21.067n {vdd} 21.500n {vdd}
+ 21.567n 0 22.000n 0 22.067n {vdd} 22.500n {vdd} 22.567n 0 23.000n 0 23.067n {vdd} 23.500n {vdd}
+ 23.567n 0 24.000n 0 24.067n {vdd} 24.500n {vdd} 24.567n 0 25.000n 0 25.067n {vdd} 25.500n {vdd}
+ 25.567n 0 26.000n 0 26.067n {vdd} 26.500n {vdd} 26.567n 0 27.000n 0 27.067n {vdd} 27.500n {vdd}
+ 27.567n 0 28.000n 0 28.067n {vdd} 28.500n {vdd} 28.567n 0 29.000n 0 29.067n {vdd} 29.500n {vdd}
+ 29.567n 0 30.000n 0 30.067n {vdd} 30.500n {vdd} 30.567n 0 31.000n 0 31.067n {vdd} 31.500n {vdd}
+ 31.567n 0 32.000n 0 32.067n {vdd} 32.500n {vdd} 32.567n 0 33.000n 0 33.067n {vdd} 33.500n {vdd}
+ 33.567n 0 34.000n 0 34.067n {vdd} 34.500n {vdd} 34.567n 0 35.000n 0 35.067n {vdd} 35.500n {vdd}
+ 35.567n 0 36.000n 0 36.067n {vdd} 36.500n {vdd} 36.567n 0 37.000n 0 37.067n {vdd} 37.500n {vdd}
+ 37.567n 0 38.000n 0 38.067n {vdd} 38.500n {vdd} 38.567n 0 39.000n 0 39.067n {vdd} 39.500n {vdd}
+ 39.567n 0 40.000n 0 40.067n {vdd} 40.500n {vdd} 40.567n 0 41.000n 0 41.067n {vdd} 41.500n {vdd}
+ 41.567n 0 42.000n 0 42.067n {vdd} 42.500n {vdd} 42.567n 0 43.000n 0 43.067n {vdd} 43.500n {vdd}
+ 43.567n 0 44.000n 0 44.067n {vdd} 44.500n {vdd} 44.567n 0 45.000n 0 45.067n {vdd} 45.500n {vdd}
+ 45.567n 0 46.000n 0 46.067n {vdd} 46.500n {vdd} 46.567n 0 47.000n 0 47.067n {vdd} 47.500n {vdd}
+ 47.567n 0 48.000n 0 48.067n {vdd} 48.500n {vdd} 48.567n 0 49.000n 0 49.067n {vdd} 49.500n {vdd}
+ 49.567n 0 50.000n 0 50.067n {vdd} 50.500n {vdd} 50.567n 0 51.000n 0 51.067n {vdd} 51.500n {vdd}
+ 51.567n 0 52.000n 0 52.067n {vdd} 52.500n {vdd} 52.567n 0 53.000n 0 53.067n {vdd} 53.500n {vdd}
+ 53.567n 0 54.000n 0 54.067n {vdd} 54.500n {vdd} 54.567n 0 55.000n 0 55.067n {vdd} 55.500n {vdd}
+ 55.567n 0 56.000n 0 56.067n {vdd} 56.500n {vdd} 56.567n 0 57.000n 0 57.067n {vdd} 57.500n {vdd}
+ 57.567n 0 58.000n 0 58.067n {vdd} 58.500n {vdd} 58.567n 0 59.000n 0 59.067n {vdd} 59.500n {vdd}
+ 59.567n 0 60.000n 0 60.067n {vdd} 60.500n {vdd} 60.567n 0 61.000n 0 61.067n {vdd} 61.500n {vdd}
+ 61.567n 0 62.000n 0 62.067n {vdd} 62.500n {vdd} 62.567n 0 63.000n 0 63.067n {vdd} 63.500n {vdd}
+ 63.567n 0 64.000n 0 64.067n {vdd} 64.500n {vdd} 64.567n 0 65.000n 0 65.067n {vdd} 65.500n {vdd}
+ 65.567n 0 66.000n 0 66.067n {vdd} 66.500n {vdd} 66.567n 0 67.000n 0 67.067n {vdd} 67.500n {vdd}
+ 67.567n 0 68.000n 0 68.067n {vdd} 68.500n {vdd} 68.567n 0 69.000n 0 69.067n {vdd} 69.500n {vdd}
+ 69.567n 0 70.000n 0 70.067n {vdd} 70.500n {vdd} 70.567n 0 71.000n 0 71.067n {vdd} 71.500n {vdd}
+ 71.567n 0 72.000n 0 72.067n {vdd} 72.500n {vdd} 72.567n 0 73.000n 0 73.067n {vdd} 73.500n {vdd}
+ 73.567n 0 74.000n 0 74.067n {vdd} 74.500n {vdd} 74.567n 0 75.000n 0 75.067n {vdd} 75.500n {vdd}
+ 75.567n 0 76.000n 0 76.067n {vdd} 76.500n {vdd} 76.567n 0 77.000n 0 77.067n {vdd} 77.500n {vdd}
+ 77.567n 0 78.000n 0 78.067n {vdd} 78.500n {vdd} 78.567n 0 79.000n 0 79.067n {vdd} 79.500n {vdd}
+ 79.567n 0 80.000n 0 80.067n {vdd} 80.500n {vdd} 80.567n 0 81.000n 0 81.067n {vdd} 81.500n {vdd}
+ 81.567n 0 82.000n 0 82.067n {vdd} 82.500n {vdd} 82.567n 0 83.000n 0 83.067n {vdd} 83.500n {vdd}
+ 83.567n 0 84.000n 0 84.067n {vdd} 84.500n {vdd} 84.567n 0 85.000n 0 85.067n {vdd} 85.500n {vdd}
+ 85.567n 0 86.000n 0 86.067n {vdd} 86.500n {vdd} 86.567n 0 87.000n 0 87.067n {vdd} 87.500n {vdd}
+ 87.567n 0 88.000n 0 88.067n {vdd} 88.500n {vdd} 88.567n 0 89.000n 0 89.067n {vdd} 89.500n {vdd}
+ 89.567n 0 90.000n 0 90.067n {vdd} 90.500n {vdd} 90.567n 0 91.000n 0 91.067n {vdd} 91.500n {vdd}
+ 91.567n 0 92.000n 0 92.067n {vdd} 92.500n {vdd} 92.567n 0 93.000n 0 93.067n {vdd} 93.500n {vdd}
+ 93.567n 0 94.000n 0 94.067n {vdd} 94.500n {vdd} 94.567n 0 95.000n 0 95.067n {vdd} 95.500n {vdd}
+ 95.567n 0 96.000n 0 96.067n {vdd} 96.500n {vdd} 96.567n 0 97.000n 0 97.067n {vdd} 97.500n {vdd}
+ 97.567n 0 98.000n 0 98.067n {vdd} 98.500n {vdd} 98.567n 0 99.000n 0 99.067n {vdd} 99.500n {vdd}
+ 99.567n 0 100.000n 0 100.067n {vdd} 100.500n {vdd} 100.567n 0 101.000n 0 101.067n {vdd} 101.500n {vdd}
+ 101.567n 0 102.000n 0 102.067n {vdd} 102.500n {vdd} 102.567n 0 103.000n 0 103.067n {vdd} 103.500n {vdd}
+ 103.567n 0 104.000n 0 104.067n {vdd} 104.500n {vdd} 104.567n 0 105.000n 0 105.067n {vdd} 105.500n {vdd}
+ 105.567n 0 106.000n 0 106.067n {vdd} 106.500n {vdd} 106.567n 0 107.000n 0 107.067n {vdd} 107.500n {vdd}
+ 107.567n 0 108.000n 0 108.067n {vdd} 108.500n {vdd} 108.567n 0 109.000n 0 109.067n {vdd} 109.500n {vdd}
+ 109.567n 0 110.000n 0 110.067n {vdd} 110.500n {vdd} 110.567n 0 111.000n 0 111.067n {vdd} 111.500n {vdd}
+ 111.567n 0 112.000n 0 112.067n {vdd} 112.500n {vdd} 112.567n 0 113.000n 0 113.067n {vdd} 113.500n {vdd}
+ 113.567n 0 114.000n 0 114.067n {vdd} 114.500n {vdd} 114.567n 0 115.000n 0 115.067n {vdd} 115.500n {vdd}
+ 115.567n 0 116.000n 0 116.067n {vdd} 116.500n {vdd} 116.567n 0 117.000n 0 117.067n {vdd} 117.500n {vdd}
+ 117.567n 0 118.000n 0 118.067n {vdd} 118.500n {vdd} 118.567n 0 119.000n 0 119.067n {vdd} 119.500n {vdd}
+ 119.567n 0 120.000n 0 120.067n {vdd} 120.500n {vdd} 120.567n 0 121.000n 0 121.067n {vdd} 121.500n {vdd}
+ 121.567n 0 122.000n 0 122.067n {vdd} 122.500n {vdd} 122.567n 0 123.000n 0 123.067n {vdd} 123.500n {vdd}
+ 123.567n 0 124.000n 0 124.067n {vdd} 124.500n {vdd} 124.567n 0 125.000n 0 125.067n {vdd} 125.500n {vdd}
+ 125.567n 0 126.000n 0 126.067n {vdd} 126.500n {vdd} 126.567n 0 127.000n 0 127.067n {vdd} 127.500n {vdd}
+ 127.567n 0 128.000n 0 128.067n {vdd} 128.500n {vdd} 128.567n 0 129.000n 0 129.067n {vdd} 129.500n {vdd}
+ 129.567n 0 130.000n 0 130.067n {vdd} 130.500n {vdd} 130.567n 0 131.000n 0 131.067n {vdd} 131.500n {vdd}
+ 131.567n 0 132.000n 0 132.067n {vdd} 132.500n {vdd} 132.567n 0 133.000n 0 133.067n {vdd} 133.500n {vdd}
+ 133.567n 0 134.000n 0 134.067n {vdd} 134.500n {vdd} 134.567n 0 135.000n 0 135.067n {vdd} 135.500n {vdd}
+ 135.567n 0 136.000n 0 136.067n {vdd} 136.500n {vdd} 136.567n 0 137.000n 0 137.067n {vdd} 137.500n {vdd}
+ 137.567n 0 138.000n 0 138.067n {vdd} 138.500n {vdd} 138.567n 0 139.000n 0 139.067n {vdd} 139.500n {vdd}
+ 139.567n 0 140.000n 0 140.067n {vdd} 140.500n {vdd} 140.567n 0 141.000n 0 141.067n {vdd} 141.500n {vdd}
+ 141.567n 0 142.000n 0 142.067n {vdd} 142.500n {vdd} 142.567n 0 143.000n 0 143.067n {vdd} 143.500n {vdd}
+ 143.567n 0 144.000n 0 144.067n {vdd} 144.500n {vdd} 144.567n 0 145.000n 0 145.067n {vdd} 145.500n {vdd}
+ 145.567n 0 146.000n 0 146.067n {vdd} 146.500n {vdd} 146.567n 0 147.000n 0 147.067n {vdd} 147.500n {vdd}
+ 147.567n 0 148.000n 0)
vcn cn 0 ac -0.5 pwl(0 {vdd/2} 2n {vdd/2} 2.067n 0 2.500n 0 2.567n {vdd} 3.000n {vdd} 3.067n 0 3.500n 0
+ 3.567n {vdd} 4.000n {vdd} 4.067n 0 4.500n 0 4.567n {vdd} 5.000n {vdd} 5.067n 0 5.500n 0
+ 5.567n {vdd} 6.000n {vdd} 6.067n 0 6.500n 0 6.567n {vdd} 7.000n {vdd} 7.067n 0 7.500n 0
+ 7.567n {vdd} 8.000n {vdd} 8.067n 0 8.500n 0 8.567n {vdd} 9.000n {vdd} 9.067n 0 9.500n 0
+ 9.567n {vdd} 10.000n {vdd} 10.067n 0 10.500n 0 10.567n {vdd} 11.000n {vdd} 11.067n 0 11.500n 0
+ 11.567n {vdd} 12.000n {vdd} 12.067n 0 12.500n 0 12.567n {vdd} 13.000n {vdd} 13.067n 0 13.500n 0
+ 13.567n {vdd} 14.000n {vdd} 14.067n 0 14.500n 0 14.567n {vdd} 15.000n {vdd} 15.067n 0 15.500n 0
+ 15.567n {vdd} 16.000n {vdd} 16.067n 0 16.500n 0 16.567n {vdd} 17.000n {vdd} 17.067n 0 17.500n 0
+ 17.567n {vdd} 18.000n {vdd} 18.067n 0 18.500n 0 18.567n {vdd} 19.000n {vdd} 19.067n 0 19.500n 0
+ 19.567n {vdd} 20.000n {vdd} 20.067n 0 20.500n 0 20.567n {vdd} 21.000n {vdd} 21.067n 0 21.500n 0
+ 21.567n {vdd} 22.000n {vdd} 22.067n 0 22.500n 0 22.567n {vdd} 23.000n {vdd} 23.067n 0 23.500n 0
+ 23.567n {vdd} 24.000n {vdd} 24.067n 0 24.500n 0 24.567n {vdd} 25.000n {vdd} 25.067n 0 25.500n 0
+ 25.567n {vdd} 26.000n {vdd} 26.067n 0 26.500n 0 26.567n {vdd} 27.000n {vdd} 27.067n 0 27.500n 0
+ 27.567n {vdd} 28.000n {vdd} 28.067n 0 28.500n 0 28.567n {vdd} 29.000n {vdd} 29.067n 0 29.500n 0
+ 29.567n {vdd} 30.000n {vdd} 30.067n 0 30.500n 0 30.567n {vdd} 31.000n {vdd} 31.067n 0 31.500n 0
+ 31.567n {vdd} 32.000n {vdd} 32.067n 0 32.500n 0 32.567n {vdd} 33.000n {vdd} 33.067n 0 33.500n 0
+ 33.567n {vdd} 34.000n {vdd} 34.067n 0 34.500n 0 34.567n {vdd} 35.000n {vdd} 35.067n 0 35.500n 0
+ 35.567n {vdd} 36.000n {vdd} 36.067n 0 36.500n 0 36.567n {vdd} 37.000n {vdd} 37.067n 0 37.500n 0
+ 37.567n {vdd} 38.000n {vdd} 38.067n 0 38.500n 0 38.567n {vdd} 39.000n {vdd} 39.067n 0 39.500n 0
+ 39.567n {vdd} 40.000n {vdd} 40.067n 0 40.500n 0 40.567n {vdd} 41.000n {vdd} 41.067n 0 41.500n 0
+ 41.567n {vdd} 42.000n {vdd} 42.067n 0 42.500n 0 42.567n {vdd} 43.000n {vdd} 43.067n 0 43.500n 0
+ 43.567n {vdd} 44.000n {vdd} 44.067n 0 44.500n 0 44.567n {vdd} 45.000n {vdd} 45.067n 0 45.500n 0
+ 45.567n {vdd} 46.000n {vdd} 46.067n 0 46.500n 0 46.567n {vdd} 47.000n {vdd} 47.067n 0 47.500n 0
+ 47.567n {vdd} 48.000n {vdd} 48.067n 0 48.500n 0 48.567n {vdd} 49.000n {vdd} 49.067n 0 49.500n 0
+ 49.567n {vdd} 50.000n {vdd} 50.067n 0 50.500n 0 50.567n {vdd} 51.000n {vdd} 51.067n 0 51.500n 0
+ 51.567n {vdd} 52.000n {vdd} 52.067n 0 52.500n 0 52.567n {vdd} 53.000n {vdd} 53.067n 0 53.500n 0
+ 53.567n {vdd} 54.000n {vdd} 54.067n 0 54.500n 0 54.567n {vdd} 55.000n {vdd} 55.067n 0 55.500n 0
+ 55.567n {vdd} 56.000n {vdd} 56.067n 0 56.500n 0 56.567n {vdd} 57.000n {vdd} 57.067n 0 57.500n 0
+ 57.567n {vdd} 58.000n {vdd} 58.067n 0 58.500n 0 58.567n {vdd} 59.000n {vdd} 59.067n 0 59.500n 0
+ 59.567n {vdd} 60.000n {vdd} 60.067n 0 60.500n 0 60.567n {vdd} 61.000n {vdd} 61.067n 0 61.500n 0
+ 61.567n {vdd} 62.000n {vdd} 62.067n 0 62.500n 0 62.567n {vdd} 63.000n {vdd} 63.067n 0 63.500n 0
+ 63.567n {vdd} 64.000n {vdd} 64.067n 0 64.500n 0 64.567n {vdd} 65.000n {vdd} 65.067n 0 65.500n 0
+ 65.567n {vdd} 66.000n {vdd} 66.067n 0 66.500n 0 66.567n {vdd} 67.000n {vdd} 67.067n 0 67.500n 0
+ 67.567n {vdd} 68.000n {vdd} 68.067n 0 68.500n 0 68.567n {vdd} 69.000n {vdd} 69.067n 0 69.500n 0
+ 69.567n {vdd} 70.000n {vdd} 70.067n 0 70.500n 0 70.567n {vdd} 71.000n {vdd} 71.067n 0 71.500n 0
+ 71.567n {vdd} 72.000n {vdd} 72.067n 0 72.500n 0 72.567n {vdd} 73.000n {vdd} 73.067n 0 73.500n 0
+ 73.567n {vdd} 74.000n {vdd} 74.067n 0 74.500n 0 74.567n {vdd} 75.000n {vdd} 75.067n 0 75.500n 0
+ 75.567n {vdd} 76.000n {vdd} 76.067n 0 76.500n 0 76.567n {vdd} 77.000n {vdd} 77.067n 0 77.500n 0
+ 77.567n {vdd} 78.000n {vdd} 78.067n 0 78.500n 0 78.567n {vdd} 79.000n {vdd} 79.067n 0 79.500n 0
+ 79.567n {vdd} 80.000n {vdd} 80.067n 0 80.500n 0 80.567n {vdd} 81.000n {vdd} 81.067n 0 81.500n 0
+ 81.567n {vdd} 82.000n {vdd} 82.067n 0 82.500n 0 82.567n {vdd} 83.000n {vdd} 83.067n 0 83.500n 0
+ 83.567n {vdd} 84.000n {vdd} 84.067n 0 84.500n 0 84.567n {vdd} 85.000n {vdd} 85.067n 0 85.500n 0
+ 85.567n {vdd} 86.000n {vdd} 86.067n 0 86.500n 0 86.567n {vdd} 87.000n {vdd} 87.067n 0 87.500n 0
+ 87.567n {vdd} 88.000n {vdd} 88.067n 0 88.500n 0 88.567n {vdd} 89.000n {vdd} 89.067n 0 89.500n 0
+ 89.567n {vdd} 90.000n {vdd} 90.067n 0 90.500n 0 90.567n {vdd} 91.000n {vdd} 91.067n 0 91.500n 0
+ 91.567n {vdd} 92.000n {vdd} 92.067n 0 92.500n 0 92.567n {vdd} 93.000n {vdd} 93.067n 0 93.500n 0
+ 93.567n {vdd} 94.000n {vdd} 94.067n 0 94.500n 0 94.567n {vdd} 95.000n {vdd} 95.067n 0 95.500n 0
+ 95.567n {vdd} 96.000n {vdd} 96.067n 0 96.500n 0 96.567n {vdd} 97.000n {vdd} 97.067n 0 97.500n 0
+ 97.567n {vdd} 98.000n {vdd} 98.067n 0 98.500n 0 98.567n {vdd} 99.000n {vdd} 99.067n 0 99.500n 0
+ 99.567n {vdd} 100.000n {vdd} 100.067n 0 100.500n 0 100.567n {vdd} 101.000n {vdd} 101.067n 0 101.500n 0
+ 101.567n {vdd} 102.000n {vdd} 102.067n 0 102.500n 0 102.567n {vdd} 103.000n {vdd} 103.067n 0 103.500n 0
+ 103.567n {vdd} 104.000n {vdd} 104.067n 0 104.500n 0 104.567n {vdd} 105.000n {vdd} 105.067n 0 105.500n 0
+ 105.567n {vdd} 106.000n {vdd} 106.067n 0 106.500n 0 106.567n {vdd} 107.000n {vdd} 107.067n 0 107.500n 0
+ 107.567n {vdd} 108.000n {vdd} 108.067n 0 108.500n 0 108.567n {vdd} 109.000n {vdd} 109.067n 0 109.500n 0
+ 109.567n {vdd} 110.000n {vdd} 110.067n 0 110.500n 0 110.567n {vdd} 111.000n {vdd} 111.067n 0 111.500n 0
+ 111.567n {vdd} 112.000n {vdd} 112.067n 0 112.500n 0 112.567n {vdd} 113.000n {vdd} 113.067n 0 113.500n 0
+ 113.567n {vdd} 114.000n {vdd} 114.067n 0 114.500n 0 114.567n {vdd} 115.000n {vdd} 115.067n 0 115.500n 0
+ 115.567n {vdd} 116.000n {vdd} 116.067n 0 116.500n 0 116.567n {vdd} 117.000n {vdd} 117.067n 0 117.500n 0
+ 117.567n {vdd} 118.000n {vdd} 118.067n 0 118.500n 0 118.567n {vdd} 119.000n {vdd} 119.067n 0 119.500n 0
+ 119.567n {vdd} 120.000n {vdd} 120.067n 0 120.500n 0 120.567n {vdd} 121.000n {vdd} 121.067n 0 121.500n 0
+ 121.567n {vdd} 122.000n {vdd} 122.067n 0 122.500n 0 122.567n {vdd} 123.000n {vdd} 123.067n 0 123.500n 0
+ 123.567n {vdd} 124.000n {vdd} 124.067n 0 124.500n 0 124.567n {vdd} 125.000n {vdd} 125.067n 0 125.500n 0
+ 125.567n {vdd} 126.000n {vdd} 126.067n 0 126.500n 0 126.567n {vdd} 127.000n {vdd} 127.067n 0 127.500n 0
+ 127.567n {vdd} 128.000n {vdd} 128.067n 0 128.500n 0 128.567n {vdd} 129.000n {vdd} 129.067n 0 129.500n 0
+ 129.567n {vdd} 130.000n {vdd} 130.067n 0 130.500n 0 130.567n {vdd} 131.000n {vdd} 131.067n 0 131.500n 0
+ 131.567n {vdd} 132.000n {vdd} 132.067n 0 132.500n 0 132.567n {vdd} 133.000n {vdd} 133.067n 0 133.500n 0
+ 133.567n {vdd} 134.000n {vdd} 134.067n 0 134.500n 0 134.567n {vdd} 135.000n {vdd} 135.067n 0 135.500n 0
+ 135.567n {vdd} 136.000n {vdd} 136.067n 0 136.500n 0 136.567n {vdd} 137.000n {vdd} 137.067n 0 137.500n 0
+ 137.567n {vdd} 138.000n {vdd} 138.067n 0 138.500n 0 138.567n {vdd} 139.000n {vdd} 139.067n 0 139.500n 0
+ 139.567n {vdd} 140.000n {vdd} 140.067n 0 140.500n 0 140.567n {vdd} 141.000n {vdd} 141.067n 0 141.500n 0
+ 141.567n {vdd} 142.000n {vdd} 142.067n 0 142.500n 0 142.567n {vdd} 143.000n {vdd} 143.067n 0 143.500n 0
+ 143.567n {vdd} 144.000n {vdd} 144.067n 0 144.500n 0 144.567n {vdd} 145.000n {vdd} 145.067n 0 145.500n 0
+ 145.567n {vdd} 146.000n {vdd} 146.067n 0 146.500n 0 146.567n {vdd} 147.000n {vdd} 147.067n 0 147.500n 0
+ 147.567n {vdd} 148.000n {vdd})
rcp cp txc_p 50
rcn cn txc_n 50

* data lane quiet at mid level, its far end terminated in rppd
vmid mid 0 {vdd/2}
rdp mid txd_p 50
rdn mid txd_n 50
xrt1 rxd_p 0 0 rppd w=10u l=1.6u b=0
xrt2 rxd_n 0 0 rppd w=10u l=1.6u b=0

* pads and channel
xpad1 txd_p vlog 0 pad_esd
xpad2 txd_n vlog 0 pad_esd
xpad3 txc_p vlog 0 pad_esd
xpad4 txc_n vlog 0 pad_esd
xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
xpad7 rxc_p vlog 0 pad_esd
xpad8 rxc_n vlog 0 pad_esd
xw1 rxc_p 0 cparasitic c=7.5f
xw2 rxc_n 0 cparasitic c=7.5f

* clock front end, filter and input buffer, as in the receiver
xfe rxc_p rxc_n hi ib_fe_c cf_p cf_n vfe 0 rx_front_end
xw_cp cf_p 0 cparasitic c=6f
xw_cn cf_n 0 cparasitic c=6f
xpp cf_p cf_n ib_pp i_p i_n q_p q_n vddpp 0 rx_polyphase
xw_ip i_p 0 cparasitic c=3f
xw_in i_n 0 cparasitic c=3f
xw_qp q_p 0 cparasitic c=3f
xw_qn q_n 0 cparasitic c=3f
xpib i_p i_n q_p q_n ib_pib ai_p ai_n aq_p aq_n vddpp 0 pi_input_buffer
xw_aip ai_p 0 cparasitic c=3f
xw_ain ai_n 0 cparasitic c=3f
xw_aqp aq_p 0 cparasitic c=3f
xw_aqn aq_n 0 cparasitic c=3f

* sense sources at the core inputs
vmip ai_p mi_p 0
vmin ai_n mi_n 0
vmqp aq_p mq_p 0
vmqn aq_n mq_n 0

* code sweep from kit buffers standing for the logic's registers: code c from 16 + 2c ns,
* and code 0 again after code 63
vs_w0 s_w0 0 pwl(0 {vdd} 48n {vdd} 48.05n 0 50n 0 50.05n {vdd} 112n {vdd} 112.05n 0 114n 0
+ 114.05n {vdd})
xb_w0 w0 s_w0 vlog 0 sg13g2_buf_1
vs_w1 s_w1 0 pwl(0 {vdd} 46n {vdd} 46.05n 0 52n 0 52.05n {vdd} 110n {vdd} 110.05n 0 116n 0
+ 116.05n {vdd})
xb_w1 w1 s_w1 vlog 0 sg13g2_buf_1
vs_w2 s_w2 0 pwl(0 {vdd} 44n {vdd} 44.05n 0 54n 0 54.05n {vdd} 108n {vdd} 108.05n 0 118n 0
+ 118.05n {vdd})
xb_w2 w2 s_w2 vlog 0 sg13g2_buf_1
vs_w3 s_w3 0 pwl(0 {vdd} 42n {vdd} 42.05n 0 56n 0 56.05n {vdd} 106n {vdd} 106.05n 0 120n 0
+ 120.05n {vdd})
xb_w3 w3 s_w3 vlog 0 sg13g2_buf_1
vs_w4 s_w4 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 58n 0 58.05n {vdd} 104n {vdd} 104.05n 0 122n 0
+ 122.05n {vdd})
xb_w4 w4 s_w4 vlog 0 sg13g2_buf_1
vs_w5 s_w5 0 pwl(0 {vdd} 38n {vdd} 38.05n 0 60n 0 60.05n {vdd} 102n {vdd} 102.05n 0 124n 0
+ 124.05n {vdd})
xb_w5 w5 s_w5 vlog 0 sg13g2_buf_1
vs_w6 s_w6 0 pwl(0 {vdd} 36n {vdd} 36.05n 0 62n 0 62.05n {vdd} 100n {vdd} 100.05n 0 126n 0
+ 126.05n {vdd})
xb_w6 w6 s_w6 vlog 0 sg13g2_buf_1
vs_w7 s_w7 0 pwl(0 {vdd} 34n {vdd} 34.05n 0 64n 0 64.05n {vdd} 98n {vdd} 98.05n 0 128n 0
+ 128.05n {vdd})
xb_w7 w7 s_w7 vlog 0 sg13g2_buf_1
vs_w8 s_w8 0 pwl(0 {vdd} 32n {vdd} 32.05n 0 66n 0 66.05n {vdd} 96n {vdd} 96.05n 0 130n 0
+ 130.05n {vdd})
xb_w8 w8 s_w8 vlog 0 sg13g2_buf_1
vs_w9 s_w9 0 pwl(0 {vdd} 30n {vdd} 30.05n 0 68n 0 68.05n {vdd} 94n {vdd} 94.05n 0 132n 0
+ 132.05n {vdd})
xb_w9 w9 s_w9 vlog 0 sg13g2_buf_1
vs_w10 s_w10 0 pwl(0 {vdd} 28n {vdd} 28.05n 0 70n 0 70.05n {vdd} 92n {vdd} 92.05n 0 134n 0
+ 134.05n {vdd})
xb_w10 w10 s_w10 vlog 0 sg13g2_buf_1
vs_w11 s_w11 0 pwl(0 {vdd} 26n {vdd} 26.05n 0 72n 0 72.05n {vdd} 90n {vdd} 90.05n 0 136n 0
+ 136.05n {vdd})
xb_w11 w11 s_w11 vlog 0 sg13g2_buf_1
vs_w12 s_w12 0 pwl(0 {vdd} 24n {vdd} 24.05n 0 74n 0 74.05n {vdd} 88n {vdd} 88.05n 0 138n 0
+ 138.05n {vdd})
xb_w12 w12 s_w12 vlog 0 sg13g2_buf_1
vs_w13 s_w13 0 pwl(0 {vdd} 22n {vdd} 22.05n 0 76n 0 76.05n {vdd} 86n {vdd} 86.05n 0 140n 0
+ 140.05n {vdd})
xb_w13 w13 s_w13 vlog 0 sg13g2_buf_1
vs_w14 s_w14 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 78n 0 78.05n {vdd} 84n {vdd} 84.05n 0 142n 0
+ 142.05n {vdd})
xb_w14 w14 s_w14 vlog 0 sg13g2_buf_1
vs_w15 s_w15 0 pwl(0 {vdd} 18n {vdd} 18.05n 0 80n 0 80.05n {vdd} 82n {vdd} 82.05n 0 144n 0
+ 144.05n {vdd})
xb_w15 w15 s_w15 vlog 0 sg13g2_buf_1
vs_sign_i s_sign_i 0 pwl(0 {vdd} 48n {vdd} 48.05n 0 112n 0 112.05n {vdd})
xb_sign_i sign_i s_sign_i vlog 0 sg13g2_buf_1
vs_sign_q s_sign_q 0 pwl(0 {vdd} 80n {vdd} 80.05n 0 144n 0 144.05n {vdd})
xb_sign_q sign_q s_sign_q vlog 0 sg13g2_buf_1

* cell under test, 20 um to the output buffer
xpi mi_p mi_n mq_p mq_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q ib_pi
+ pi_p pi_n vddpi 0 pi_core
xw_pip pi_p 0 cparasitic c=3f
xw_pin pi_n 0 cparasitic c=3f

* output buffer into 20 um and an estimated clock-tree input
xpob pi_p pi_n lo ib_pob clk_pi clk_pi_b vddpob 0 pi_output_buffer
xw_ck clk_pi 0 cparasitic c=18f
xw_ckb clk_pi_b 0 cparasitic c=18f

.control
set num_threads=1

* input capacitance per core pin at 1 GHz, code 0
ac lin 1 1g 1g
let cin_ip_ff = imag(i(vmip)/v(mi_p))/(2*pi*1e9)*1e15
let cin_in_ff = imag(i(vmin)/v(mi_n))/(2*pi*1e9)*1e15
let cin_qp_ff = imag(i(vmqp)/v(mq_p))/(2*pi*1e9)*1e15
let cin_qn_ff = imag(i(vmqn)/v(mq_n))/(2*pi*1e9)*1e15
setplot const
let cin_ip_ff = ac1.cin_ip_ff
let cin_in_ff = ac1.cin_in_ff
let cin_qp_ff = ac1.cin_qp_ff
let cin_qn_ff = ac1.cin_qn_ff

* sweep the 64 codes in one run
save v(vddpi) v(clk_pi) i(vddpi) i(vddpob)
tran 5p 148n 0 20p
let vh = 0.5*v(vddpi)[0]
let phase = vector(65)
let duty = vector(65)
let icore = vector(65)
let ibuf = vector(65)
let c = 0
while c < 65

  * time a clk_pi rising edge in the second half of each code's window
  * A window of 1.5 ns left the phases of odd and even codes about 7 degrees apart,
  * because the output buffer's coupling had settled for 0.5 ns longer at one of them.
  * The forwarded clock rises at 2 ns and every ns after, so the edge time modulo
  * 1 ns is the phase against it, less a fixed path delay.
  let tw = 16n + c*2n
  let tm = tw + 1n
  let te = tw + 2n
  meas tran tr when v(clk_pi)=$&vh rise=1 from=$&tm
  meas tran tf when v(clk_pi)=$&vh fall=1 from=tr
  meas tran tn when v(clk_pi)=$&vh rise=1 from=tf
  meas tran ic avg i(vddpi) from=$&tm to=$&te
  meas tran ib avg i(vddpob) from=$&tm to=$&te
  let rel_t = (tr - 2n)/1n
  let phase[c] = 360*(rel_t - floor(rel_t))
  let duty[c] = 100*(tf - tr)/(tn - tr)
  let icore[c] = -ic*1e6
  let ibuf[c] = -ib*1e6
  let p = phase[c]
  let d = duty[c]
  echo "code $&c phase_deg $&p duty_pct $&d"
  let c = c + 1
end

* unwrap the phase and find the steps
* the last step is taken to code 0 measured again at the end, so drift of the path
* over the sweep shows as drift_deg rather than as a false step
let step = 0*vector(64)
let rel = 0*vector(64)
let k = 1
while k < 65
  let prev = phase[k-1]
  let this = phase[k]
  let d = this - prev
  let d = d - 360*floor((d + 180)/360)
  let step[k-1] = d
  if k < 64
    let rel[k] = rel[k-1] + d
  end
  let k = k + 1
end
let monotonic = 1
if vecmin(step) <= 0
  let monotonic = 0
end
let max_step_ps = vecmax(step)*1000/360
let min_step_ps = vecmin(step)*1000/360
let ideal = vector(64)*360/64
let err = rel - ideal
let inl_deg = vecmax(abs(err))
let err_c = err - mean(err)
let inl_centred_deg = vecmax(abs(err_c))
let total_deg = rel[63] + step[63]
let drift = phase[64] - phase[0]
let drift_deg = drift - 360*floor((drift + 180)/360)
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let core_ua = mean(icore)
let buffer_ua = mean(ibuf)
let power_mw = (core_ua + buffer_ua)*v(vddpi)[0]*1e-3
let phase0 = phase[0]

echo "monotonic = $&monotonic"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "inl_deg = $&inl_deg"
echo "inl_centred_deg = $&inl_centred_deg"
echo "total_deg = $&total_deg"
echo "drift_deg = $&drift_deg"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "core_ua = $&core_ua"
echo "buffer_ua = $&buffer_ua"
echo "power_mw = $&power_mw"
echo "phase_code0_deg = $&phase0"
echo "cin_ip_ff = $&cin_ip_ff"
echo "cin_in_ff = $&cin_in_ff"
echo "cin_qp_ff = $&cin_qp_ff"
echo "cin_qn_ff = $&cin_qn_ff"
.endc
.end
