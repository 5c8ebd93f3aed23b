* bias_gen, behavioural: the bias convention's reference devices fed by ideal 10 uA
.subckt bias_gen en pb pcas nb bias_ok vpwr vgnd
ip pb vgnd 10u
xp pb pb vpwr vpwr sky130_fd_pr__pfet_01v8 w=4 l=1
in vpwr nb 10u
xn nb nb vgnd vgnd sky130_fd_pr__nfet_01v8 w=2 l=1
ic vpwr pcas 10u
xc1 pcas pcas vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=1
ebias_ok bias_ok vgnd en vgnd 1
.ends bias_gen
