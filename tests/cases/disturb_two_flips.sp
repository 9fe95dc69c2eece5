* one cell of each column flips, one to each side, and another falls to 0.7 V and recovers: 2 flips, disturbance 1200 mV
vdd vdd 0 1.2

.subckt high_cell drop=0 rise=0
vq q 0 pwl(0 1.2 2n 1.2 2.2n {1.2-drop} 2.6n {1.2-drop} 2.8n 1.2)
vqb qb 0 pwl(0 0 3n 0 3.2n {rise} 3.6n {rise} 3.8n 0)
.ends
.subckt low_cell drop=0 rise=0
vq q 0 pwl(0 0 3n 0 3.2n {rise} 3.6n {rise} 3.8n 0)
vqb qb 0 pwl(0 1.2 2n 1.2 2.2n {1.2-drop} 2.6n {1.2-drop} 2.8n 1.2)
.ends
.subckt low_cell_flips
vq q 0 pwl(0 0 3n 0 3.2n 1.2)
vqb qb 0 pwl(0 1.2 3n 1.2 3.2n 0)
.ends
.subckt high_cell_flips
vq q 0 pwl(0 1.2 3n 1.2 3.2n 0)
vqb qb 0 pwl(0 0 3n 0 3.2n 1.2)
.ends
.subckt high_cell_recovers
vq q 0 pwl(0 1.2 2n 1.2 2.2n 0.7 4n 0.7 4.2n 1.2)
vqb qb 0 pwl(0 0 2n 0 2.2n 0.4 4n 0.4 4.2n 0)
.ends

.subckt column
xcell0 low_cell_flips
xcell1 high_cell_recovers
.ends
.subckt mirror_column
xcell0 high_cell_flips
xcell1 low_cell drop=0.05 rise=0.1
.ends

xcol column
xcol_10 mirror_column
