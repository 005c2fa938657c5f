# gnuplot -e "out='FILE'; maps='MAP ...'; corners='...'; temperatures='...'; nodes='...'; ops='...'; stamp='TEXT'" returnmap.gp
# one panel for each map, the lists matched word by word

if (!exists("width")) width = 800
if (!exists("height")) height = 600

set terminal pngcairo size width,height font "DejaVu Sans,9" noenhanced
set output out

panels = words(maps)
set multiplot layout 1,panels margins 0.09,0.97,0.17,0.9 spacing 0.13

set xlabel "Vx (V)"
set ylabel "V1 (V)"
set xrange [0:*]
set grid
set key top left

# run stamp at the foot
set label 2 stamp at screen 0.01,0.025 font ",7"

do for [i = 1:panels] {
    op = word(ops, i) + 0.0
    set title sprintf("ref10u, %s, %s C, break node %s", word(corners, i), word(temperatures, i), word(nodes, i))
    set label 1 sprintf("op_v = %.4f V", op) at op,op right offset -0.5,2 point pointtype 7 pointsize 1.2 lc "red"
    plot word(maps, i) using 2:3 with lines lw 2 lc "blue" title "V1, up and down", \
        x with lines dashtype 2 lc "gray40" title "V1 = Vx", \
        keyentry with points pointtype 7 pointsize 1.2 lc "red" title "stable crossing"
    unset label 2
}

unset multiplot
