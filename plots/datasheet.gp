# run by plots/datasheet.tcl, which sets data to the folder of reduced data
load data.'/sources.gp'

set terminal pngcairo size 640,420 font 'DejaVu Sans,10' linewidth 1.5 noenhanced
set encoding utf8
set grid lc rgb '#d8d8d8' lw 0.7
set border lc rgb '#404040'
set key box lc rgb '#a0a0a0' opaque samplen 2.5 spacing 1.1
set bmargin 5

set linetype 1 lc rgb '#0060ad' pt 7 ps 0.45
set linetype 2 lc rgb '#009e73' pt 5 ps 0.45
set linetype 3 lc rgb '#d55e00' pt 9 ps 0.55
set linetype 4 lc rgb '#707070'

corners = 'tt slow_cold fast_hot'
set label 99 '' at screen 0.01, screen 0.025 left font ',7' tc rgb '#707070'

# calibrated phase
set output data.'/phase_vs_code.png'
set label 99 source_phase
set title 'Calibrated phase at 2.45 GHz'
set xlabel 'Phase code'
set ylabel 'Phase relative to code 0 (deg)'
set xrange [0:63]
set xtics 0,8,63 add ('63' 63)
set yrange [-225:10]
set ytics 30
set key bottom left
plot for [i=1:3] data.'/phase_'.word(corners, i).'.dat' using 1:2 with linespoints lt i title word(corners, i)
unset output

# S21 before and after calibration
set output data.'/s21_vs_code.png'
set label 99 source_s21
set title 'S21 at 2.45 GHz before and after calibration, tt'
set ylabel 'S21 (dB)'
set yrange [-8:14]
set ytics 2 nomirror
set y2label 'Calibrated gain code'
set y2range [-16:40]
set y2tics 0,4,31 add ('31' 31) tc rgb '#707070'
set key top right maxrows 2 width -2 font ',9'
plot data.'/s21_tt.dat' using 1:2:3 with filledcurves fc rgb '#0060ad' fs transparent solid 0.08 notitle, \
     '' using 1:3 with lines lt 1 dt 2 title 'gain code 31', \
     '' using 1:2 with lines lt 1 dt 3 title 'gain code 0', \
     '' using 1:4 with linespoints lt 1 lw 2 title 'calibrated', \
     '' using 1:5 axes x1y2 with steps lt 4 lw 1 title 'calibrated gain code'
unset output
unset y2label
unset y2tics
set ytics mirror

# return loss over frequency
set output data.'/return_loss.png'
set label 99 source_match
unset title
set multiplot layout 1,2 title 'Input and output match at tt' margins 0.1,0.98,0.2,0.88 spacing 0.1,0
set logscale x
set xrange [0.1:20]
set xtics ('0.1' 0.1, '1' 1, '10' 10, '20' 20)
set mxtics 10
set xlabel 'Frequency (GHz)' offset 0,0.3
set yrange [-60:0]
set ytics 10
set object 1 rectangle from 2.4, graph 0 to 2.5, graph 1 behind fc rgb '#f0c000' fs solid 0.5 noborder
set label 98 '2.4 to 2.5 GHz' at 2.45, graph 0.96 center font ',8' tc rgb '#806000'
set ylabel 'S11 (dB)'
set key bottom right vertical maxrows 3 font ',8' samplen 4
set title 'S11' offset 0,-0.5
code_type(p) = p == 0 ? 1 : p == 32 ? 2 : 3
plot for [p in '0 32 63'] data.'/match_tt_'.p.'_31.dat' using 1:2 with lines lt code_type(p) title 'phase code '.p, \
     for [p in '0 32 63'] data.'/match_tt_'.p.'_0.dat' using 1:2 with lines lt code_type(p) dt 2 notitle
set label 99 ''
set ylabel 'S22 (dB)'
set title 'S22'
plot for [p in '0 32 63'] data.'/match_tt_'.p.'_31.dat' using 1:4 with lines lt code_type(p) notitle, \
     for [p in '0 32 63'] data.'/match_tt_'.p.'_0.dat' using 1:4 with lines lt code_type(p) dt 2 notitle, \
     NaN with lines lc rgb '#404040' title 'gain code 31', \
     NaN with lines lc rgb '#404040' dt 2 title 'gain code 0'
unset multiplot
unset output
unset object 1
unset label 98
unset logscale x
unset mxtics
set xtics autofreq
set xlabel offset 0,0
unset title

# vtune and phase across the code steps
set output data.'/vtune_step.png'
set multiplot title 'vtune and output phase across phase code steps, gain table in the loop'
set label 99 source_vtune
set key font ',8'
set lmargin 10
set rmargin 3
set xrange [0:28]
set xtics 2
set format x ''
unset xlabel
set size 1,0.53
set origin 0,0.42
set tmargin 1.5
set bmargin 0.5
set ylabel 'vtune (V)'
set yrange [0:2.2]
set ytics 0.5
set key top left at graph 0.01, graph 0.78 horizontal maxcols 3 Left reverse
dwells = data.'/dwell_tt.dat'
plot dwells using 1:(0):(0):($1 > 0 ? 2.2 : NaN) with vectors nohead lc rgb '#a0a0a0' dt 2 notitle, \
     dwells using (($1 + $2) / 2):(2.0):(sprintf('code %d', $3)) with labels font ',8' notitle, \
     for [i=1:3] data.'/vtune_'.word(corners, i).'.dat' using 1:2 with lines lt i title word(corners, i)
set label 99 ''
set size 1,0.42
set origin 0,0
set tmargin 0.5
set bmargin 4.5
set format x '%g'
set xlabel 'Time (us)'
set ylabel 'Phase (deg)' offset 0.5,0
set yrange [-300:30]
set ytics 100
set key bottom right Left reverse font ',8' at graph 0.99, graph 0.05 samplen 1 width 2
plot dwells using 1:(-300):(0):($1 > 0 ? 330 : NaN) with vectors nohead lc rgb '#a0a0a0' dt 2 notitle, \
     for [i=1:3] data.'/dwell_'.word(corners, i).'.dat' using 2:4 with points lt i ps 1.1 notitle, \
     NaN with points lc rgb '#404040' pt 7 ps 0.8 title 'output phase at the end of each dwell, relative to code 0'
unset multiplot
unset output
set size 1,1
set origin 0,0
set tmargin
set bmargin 5
set lmargin
set rmargin

# bias DAC
set output data.'/bias_dac_dnl.png'
set label 99 source_dnl
set title 'Bias DAC DNL'
set xlabel 'Gain code'
set ylabel 'DNL (LSB)'
set xrange [0:31]
set xtics 0,4,31 add ('31' 31)
set yrange [-0.2:0.2]
set ytics 0.05
set key default
set key top right maxrows 3
plot for [i=1:3] data.'/dnl_'.word(corners, i).'.dat' using 1:2 with linespoints lt i title word(corners, i)
unset output
