# The datasheet's curves from the data that `make records` gathers, drawn
# by gnuplot into small PNGs.
#   tclsh scripts/plot_curves.tcl DATA_DIR OUT_DIR

lassign $argv data out
if {$data eq "" || $out eq ""} {
    puts stderr "usage: tclsh scripts/plot_curves.tcl DATA_DIR OUT_DIR"
    exit 2
}
set data [file normalize $data]
set out [file normalize $out]
set corners {tt ss_cold ff_hot}

proc need {path} {
    if {![file isfile $path]} {
        puts stderr "plot: missing $path"
        exit 1
    }
    return $path
}

proc gnuplot {name script} {
    global out
    set text "set terminal pngcairo noenhanced size 640,400 font 'Sans,10'\n"
    append text "set output '[file join $out $name.png]'\nset grid\nset key top left\n$script\n"
    exec gnuplot << $text
    puts "plot: [file join $out $name.png]"
}

proc corner_lines {file_pattern using} {
    global data corners
    set lines {}
    foreach corner $corners {
        set path [need [file join $data [format $file_pattern $corner]]]
        lappend lines "'$path' using $using with linespoints title '$corner'"
    }
    return [join $lines ", "]
}

# readout against cell current, from the model fitted at each corner
gnuplot readout_transfer "
set title 'Readout change from zero, channel model'
set xlabel 'cell current (nA)'
set ylabel 'BUF - OUT change (mV)'
set logscale xy
plot [corner_lines transfer_%s.dat 1:5]"

# gain error against current, transistors
gnuplot gain_error "
set title 'Copy gain error, transistors with the drawn leaves extracted'
set xlabel 'cell current (nA)'
set ylabel 'gain error (%)'
set logscale x
set key bottom right
plot [corner_lines transfer_%s.dat 1:2]"

# supply rejection, transistors
gnuplot supply_rejection "
set title 'Input-referred current from 20 mV on VDD at 1 uA'
set xlabel 'frequency (Hz)'
set ylabel 'current (nA peak)'
set logscale xy
plot [corner_lines psr_%s.dat 1:2]"

# calibration transient at tt, transistors
set wave [need [file join $data calibration.dat]]
gnuplot calibration "
set title 'Calibration at open WE, then 100 nA, 1 uA and 4 uA (tt)'
set key at graph 0.98, graph 0.6 right
set xlabel 'time (ms)'
set ylabel 'readout BUF - OUT (mV)'
set y2label 'trim code'
set ytics nomirror
set y2tics
set yrange \[-20:820\]
set y2range \[0:64\]
plot '$wave' using (\$1*1e3):2 with lines title 'readout', \
     '$wave' using (\$1*1e3):4 axes x1y2 with steps title 'code', \
     '$wave' using (\$1*1e3):(\$5>0.9?400:0) with lines title 'FAST (scaled)', \
     '$wave' using (\$1*1e3):(\$6>0.9?300:0) with lines title 'DONE (scaled)'"
