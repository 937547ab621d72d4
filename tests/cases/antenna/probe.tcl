# one small nfet whose gate is tied to a met1 strip ARKOS_LENGTH um long,
# written to ARKOS_OUTPUT as cell probe
set length $env(ARKOS_LENGTH)
set output $env(ARKOS_OUTPUT)

cellname create probe
load probe
box 0um 0um 1um 0.5um
paint ndiff
box 0.4um -0.3um 0.55um 0.8um
paint poly
box 0.3um 0.8um 0.65um 1.2um
paint poly
box 0.39um 0.89um 0.56um 1.06um
paint polycont
box 0.3um 0.8um 0.65um 1.2um
paint li
box 0.39um 0.89um 0.56um 1.06um
paint mcon
box 0.3um 0.8um [expr {0.3 + $length}]um 1.3um
paint m1
gds write $output
quit -noprompt
