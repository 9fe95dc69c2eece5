* the trim search chose no code: no figure, though every node was measured
vdd vdd 0 1.2

.subckt high_cell drop=0 rise=0
vq q 0 pwl(0 1.2 2n 1.2 2.2n {1.2-drop} 2.6n {1.2-drop} 2.8n 1.2)
vqb qb 0 pwl(0 0 3n 0 3.2n {rise} 3.6n {rise} 3.8n 0)
.ends
.subckt low_cell drop=0 rise=0
vq q 0 pwl(0 0 3n 0 3.2n {rise} 3.6n {rise} 3.8n 0)
vqb qb 0 pwl(0 1.2 2n 1.2 2.2n {1.2-drop} 2.6n {1.2-drop} 2.8n 1.2)
.ends

.subckt column
xcell0 low_cell drop=0.1 rise=0.25
xcell1 high_cell drop=0.2 rise=0.15
.ends
.subckt mirror_column
xcell0 high_cell drop=0.12 rise=0.05
xcell1 low_cell drop=0.05 rise=0.18
.ends

xcol column
xcol_10 mirror_column

.control
set best_code = -1
.endc
