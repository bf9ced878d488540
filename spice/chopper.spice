.subckt chopper ap an yp yn ph phb vdd vss wnmos=1 lnmos=0.15 wpmos=0.42 lpmos=0.15

* straight pair, on while ph is high
xs1n ap ph yp vss sky130_fd_pr__nfet_01v8_lvt w={wnmos} l={lnmos} nf=1 ad={wnmos*0.29} as={wnmos*0.29} pd={2*(wnmos+0.29)} ps={2*(wnmos+0.29)}
xs1p ap phb yp vdd sky130_fd_pr__pfet_01v8 w={wpmos} l={lpmos} nf=1 ad={wpmos*0.29} as={wpmos*0.29} pd={2*(wpmos+0.29)} ps={2*(wpmos+0.29)}
xs2n an ph yn vss sky130_fd_pr__nfet_01v8_lvt w={wnmos} l={lnmos} nf=1 ad={wnmos*0.29} as={wnmos*0.29} pd={2*(wnmos+0.29)} ps={2*(wnmos+0.29)}
xs2p an phb yn vdd sky130_fd_pr__pfet_01v8 w={wpmos} l={lpmos} nf=1 ad={wpmos*0.29} as={wpmos*0.29} pd={2*(wpmos+0.29)} ps={2*(wpmos+0.29)}

* crossed pair, on while phb is high
xs3n ap phb yn vss sky130_fd_pr__nfet_01v8_lvt w={wnmos} l={lnmos} nf=1 ad={wnmos*0.29} as={wnmos*0.29} pd={2*(wnmos+0.29)} ps={2*(wnmos+0.29)}
xs3p ap ph yn vdd sky130_fd_pr__pfet_01v8 w={wpmos} l={lpmos} nf=1 ad={wpmos*0.29} as={wpmos*0.29} pd={2*(wpmos+0.29)} ps={2*(wpmos+0.29)}
xs4n an phb yp vss sky130_fd_pr__nfet_01v8_lvt w={wnmos} l={lnmos} nf=1 ad={wnmos*0.29} as={wnmos*0.29} pd={2*(wnmos+0.29)} ps={2*(wnmos+0.29)}
xs4p an ph yp vdd sky130_fd_pr__pfet_01v8 w={wpmos} l={lpmos} nf=1 ad={wpmos*0.29} as={wpmos*0.29} pd={2*(wpmos+0.29)} ps={2*(wpmos+0.29)}
.ends
