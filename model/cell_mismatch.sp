wilrom cell, reference and margin device current mismatch, 100 devices of each at the wordline level in one operating point
.param vdd=1.8 bitline_drop=0.2

* supply, 1 ohm
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1

* master bias, 50 nA with 100 Mohm and 2 pF across it
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p

* enable, boost and both selects through 1 kohm
ven_source en_drive 0 {vdd}
ren en_drive en 1k
vboost_source boost_drive 0 0
rboost boost_drive boost 1k
vsel_source sel_drive 0 {vdd}
rsel sel_drive sel 1k
* the drivers' select latches held open
vrowclk_source rowclk 0 {vdd}
vrowclkb_source rowclkb 0 0

* bias, swing control, wordline level and the drivers of one row and of the margin row, as in the column bench
xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vrep vdda 0 swing_ctrl
xlevel ibias irep en vwl push push vdda 0 wl_level
xrow sel rowclk rowclkb en vwl wl vdda 0 wl_driver
xmarginrow sel rowclk rowclkb en vwl mwl vdda 0 wl_driver
cwirewl wl 0 100f
cwiremwl mwl 0 100f

* drains held 0.2 V below vdda, about the mean bitline level over evaluation
vdrain_source drain_in 0 {vdd-bitline_drop}
rdrain drain_in drain 1k

* each device with its own ammeter, sized as in cells/rom_column.spice
vcell0 drain cell_drain0 0
xcell0 cell_drain0 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell1 drain cell_drain1 0
xcell1 cell_drain1 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell2 drain cell_drain2 0
xcell2 cell_drain2 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell3 drain cell_drain3 0
xcell3 cell_drain3 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell4 drain cell_drain4 0
xcell4 cell_drain4 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell5 drain cell_drain5 0
xcell5 cell_drain5 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell6 drain cell_drain6 0
xcell6 cell_drain6 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell7 drain cell_drain7 0
xcell7 cell_drain7 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell8 drain cell_drain8 0
xcell8 cell_drain8 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell9 drain cell_drain9 0
xcell9 cell_drain9 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell10 drain cell_drain10 0
xcell10 cell_drain10 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell11 drain cell_drain11 0
xcell11 cell_drain11 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell12 drain cell_drain12 0
xcell12 cell_drain12 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell13 drain cell_drain13 0
xcell13 cell_drain13 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell14 drain cell_drain14 0
xcell14 cell_drain14 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell15 drain cell_drain15 0
xcell15 cell_drain15 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell16 drain cell_drain16 0
xcell16 cell_drain16 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell17 drain cell_drain17 0
xcell17 cell_drain17 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell18 drain cell_drain18 0
xcell18 cell_drain18 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell19 drain cell_drain19 0
xcell19 cell_drain19 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell20 drain cell_drain20 0
xcell20 cell_drain20 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell21 drain cell_drain21 0
xcell21 cell_drain21 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell22 drain cell_drain22 0
xcell22 cell_drain22 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell23 drain cell_drain23 0
xcell23 cell_drain23 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell24 drain cell_drain24 0
xcell24 cell_drain24 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell25 drain cell_drain25 0
xcell25 cell_drain25 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell26 drain cell_drain26 0
xcell26 cell_drain26 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell27 drain cell_drain27 0
xcell27 cell_drain27 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell28 drain cell_drain28 0
xcell28 cell_drain28 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell29 drain cell_drain29 0
xcell29 cell_drain29 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell30 drain cell_drain30 0
xcell30 cell_drain30 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell31 drain cell_drain31 0
xcell31 cell_drain31 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell32 drain cell_drain32 0
xcell32 cell_drain32 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell33 drain cell_drain33 0
xcell33 cell_drain33 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell34 drain cell_drain34 0
xcell34 cell_drain34 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell35 drain cell_drain35 0
xcell35 cell_drain35 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell36 drain cell_drain36 0
xcell36 cell_drain36 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell37 drain cell_drain37 0
xcell37 cell_drain37 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell38 drain cell_drain38 0
xcell38 cell_drain38 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell39 drain cell_drain39 0
xcell39 cell_drain39 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell40 drain cell_drain40 0
xcell40 cell_drain40 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell41 drain cell_drain41 0
xcell41 cell_drain41 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell42 drain cell_drain42 0
xcell42 cell_drain42 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell43 drain cell_drain43 0
xcell43 cell_drain43 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell44 drain cell_drain44 0
xcell44 cell_drain44 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell45 drain cell_drain45 0
xcell45 cell_drain45 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell46 drain cell_drain46 0
xcell46 cell_drain46 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell47 drain cell_drain47 0
xcell47 cell_drain47 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell48 drain cell_drain48 0
xcell48 cell_drain48 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell49 drain cell_drain49 0
xcell49 cell_drain49 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell50 drain cell_drain50 0
xcell50 cell_drain50 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell51 drain cell_drain51 0
xcell51 cell_drain51 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell52 drain cell_drain52 0
xcell52 cell_drain52 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell53 drain cell_drain53 0
xcell53 cell_drain53 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell54 drain cell_drain54 0
xcell54 cell_drain54 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell55 drain cell_drain55 0
xcell55 cell_drain55 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell56 drain cell_drain56 0
xcell56 cell_drain56 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell57 drain cell_drain57 0
xcell57 cell_drain57 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell58 drain cell_drain58 0
xcell58 cell_drain58 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell59 drain cell_drain59 0
xcell59 cell_drain59 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell60 drain cell_drain60 0
xcell60 cell_drain60 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell61 drain cell_drain61 0
xcell61 cell_drain61 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell62 drain cell_drain62 0
xcell62 cell_drain62 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell63 drain cell_drain63 0
xcell63 cell_drain63 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell64 drain cell_drain64 0
xcell64 cell_drain64 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell65 drain cell_drain65 0
xcell65 cell_drain65 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell66 drain cell_drain66 0
xcell66 cell_drain66 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell67 drain cell_drain67 0
xcell67 cell_drain67 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell68 drain cell_drain68 0
xcell68 cell_drain68 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell69 drain cell_drain69 0
xcell69 cell_drain69 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell70 drain cell_drain70 0
xcell70 cell_drain70 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell71 drain cell_drain71 0
xcell71 cell_drain71 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell72 drain cell_drain72 0
xcell72 cell_drain72 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell73 drain cell_drain73 0
xcell73 cell_drain73 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell74 drain cell_drain74 0
xcell74 cell_drain74 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell75 drain cell_drain75 0
xcell75 cell_drain75 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell76 drain cell_drain76 0
xcell76 cell_drain76 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell77 drain cell_drain77 0
xcell77 cell_drain77 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell78 drain cell_drain78 0
xcell78 cell_drain78 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell79 drain cell_drain79 0
xcell79 cell_drain79 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell80 drain cell_drain80 0
xcell80 cell_drain80 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell81 drain cell_drain81 0
xcell81 cell_drain81 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell82 drain cell_drain82 0
xcell82 cell_drain82 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell83 drain cell_drain83 0
xcell83 cell_drain83 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell84 drain cell_drain84 0
xcell84 cell_drain84 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell85 drain cell_drain85 0
xcell85 cell_drain85 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell86 drain cell_drain86 0
xcell86 cell_drain86 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell87 drain cell_drain87 0
xcell87 cell_drain87 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell88 drain cell_drain88 0
xcell88 cell_drain88 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell89 drain cell_drain89 0
xcell89 cell_drain89 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell90 drain cell_drain90 0
xcell90 cell_drain90 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell91 drain cell_drain91 0
xcell91 cell_drain91 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell92 drain cell_drain92 0
xcell92 cell_drain92 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell93 drain cell_drain93 0
xcell93 cell_drain93 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell94 drain cell_drain94 0
xcell94 cell_drain94 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell95 drain cell_drain95 0
xcell95 cell_drain95 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell96 drain cell_drain96 0
xcell96 cell_drain96 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell97 drain cell_drain97 0
xcell97 cell_drain97 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell98 drain cell_drain98 0
xcell98 cell_drain98 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell99 drain cell_drain99 0
xcell99 cell_drain99 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref0 drain ref_drain0 0
xref0 ref_drain0 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref1 drain ref_drain1 0
xref1 ref_drain1 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref2 drain ref_drain2 0
xref2 ref_drain2 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref3 drain ref_drain3 0
xref3 ref_drain3 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref4 drain ref_drain4 0
xref4 ref_drain4 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref5 drain ref_drain5 0
xref5 ref_drain5 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref6 drain ref_drain6 0
xref6 ref_drain6 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref7 drain ref_drain7 0
xref7 ref_drain7 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref8 drain ref_drain8 0
xref8 ref_drain8 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref9 drain ref_drain9 0
xref9 ref_drain9 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref10 drain ref_drain10 0
xref10 ref_drain10 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref11 drain ref_drain11 0
xref11 ref_drain11 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref12 drain ref_drain12 0
xref12 ref_drain12 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref13 drain ref_drain13 0
xref13 ref_drain13 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref14 drain ref_drain14 0
xref14 ref_drain14 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref15 drain ref_drain15 0
xref15 ref_drain15 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref16 drain ref_drain16 0
xref16 ref_drain16 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref17 drain ref_drain17 0
xref17 ref_drain17 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref18 drain ref_drain18 0
xref18 ref_drain18 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref19 drain ref_drain19 0
xref19 ref_drain19 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref20 drain ref_drain20 0
xref20 ref_drain20 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref21 drain ref_drain21 0
xref21 ref_drain21 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref22 drain ref_drain22 0
xref22 ref_drain22 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref23 drain ref_drain23 0
xref23 ref_drain23 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref24 drain ref_drain24 0
xref24 ref_drain24 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref25 drain ref_drain25 0
xref25 ref_drain25 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref26 drain ref_drain26 0
xref26 ref_drain26 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref27 drain ref_drain27 0
xref27 ref_drain27 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref28 drain ref_drain28 0
xref28 ref_drain28 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref29 drain ref_drain29 0
xref29 ref_drain29 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref30 drain ref_drain30 0
xref30 ref_drain30 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref31 drain ref_drain31 0
xref31 ref_drain31 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref32 drain ref_drain32 0
xref32 ref_drain32 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref33 drain ref_drain33 0
xref33 ref_drain33 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref34 drain ref_drain34 0
xref34 ref_drain34 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref35 drain ref_drain35 0
xref35 ref_drain35 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref36 drain ref_drain36 0
xref36 ref_drain36 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref37 drain ref_drain37 0
xref37 ref_drain37 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref38 drain ref_drain38 0
xref38 ref_drain38 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref39 drain ref_drain39 0
xref39 ref_drain39 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref40 drain ref_drain40 0
xref40 ref_drain40 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref41 drain ref_drain41 0
xref41 ref_drain41 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref42 drain ref_drain42 0
xref42 ref_drain42 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref43 drain ref_drain43 0
xref43 ref_drain43 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref44 drain ref_drain44 0
xref44 ref_drain44 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref45 drain ref_drain45 0
xref45 ref_drain45 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref46 drain ref_drain46 0
xref46 ref_drain46 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref47 drain ref_drain47 0
xref47 ref_drain47 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref48 drain ref_drain48 0
xref48 ref_drain48 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref49 drain ref_drain49 0
xref49 ref_drain49 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref50 drain ref_drain50 0
xref50 ref_drain50 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref51 drain ref_drain51 0
xref51 ref_drain51 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref52 drain ref_drain52 0
xref52 ref_drain52 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref53 drain ref_drain53 0
xref53 ref_drain53 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref54 drain ref_drain54 0
xref54 ref_drain54 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref55 drain ref_drain55 0
xref55 ref_drain55 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref56 drain ref_drain56 0
xref56 ref_drain56 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref57 drain ref_drain57 0
xref57 ref_drain57 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref58 drain ref_drain58 0
xref58 ref_drain58 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref59 drain ref_drain59 0
xref59 ref_drain59 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref60 drain ref_drain60 0
xref60 ref_drain60 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref61 drain ref_drain61 0
xref61 ref_drain61 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref62 drain ref_drain62 0
xref62 ref_drain62 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref63 drain ref_drain63 0
xref63 ref_drain63 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref64 drain ref_drain64 0
xref64 ref_drain64 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref65 drain ref_drain65 0
xref65 ref_drain65 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref66 drain ref_drain66 0
xref66 ref_drain66 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref67 drain ref_drain67 0
xref67 ref_drain67 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref68 drain ref_drain68 0
xref68 ref_drain68 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref69 drain ref_drain69 0
xref69 ref_drain69 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref70 drain ref_drain70 0
xref70 ref_drain70 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref71 drain ref_drain71 0
xref71 ref_drain71 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref72 drain ref_drain72 0
xref72 ref_drain72 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref73 drain ref_drain73 0
xref73 ref_drain73 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref74 drain ref_drain74 0
xref74 ref_drain74 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref75 drain ref_drain75 0
xref75 ref_drain75 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref76 drain ref_drain76 0
xref76 ref_drain76 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref77 drain ref_drain77 0
xref77 ref_drain77 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref78 drain ref_drain78 0
xref78 ref_drain78 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref79 drain ref_drain79 0
xref79 ref_drain79 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref80 drain ref_drain80 0
xref80 ref_drain80 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref81 drain ref_drain81 0
xref81 ref_drain81 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref82 drain ref_drain82 0
xref82 ref_drain82 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref83 drain ref_drain83 0
xref83 ref_drain83 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref84 drain ref_drain84 0
xref84 ref_drain84 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref85 drain ref_drain85 0
xref85 ref_drain85 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref86 drain ref_drain86 0
xref86 ref_drain86 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref87 drain ref_drain87 0
xref87 ref_drain87 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref88 drain ref_drain88 0
xref88 ref_drain88 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref89 drain ref_drain89 0
xref89 ref_drain89 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref90 drain ref_drain90 0
xref90 ref_drain90 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref91 drain ref_drain91 0
xref91 ref_drain91 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref92 drain ref_drain92 0
xref92 ref_drain92 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref93 drain ref_drain93 0
xref93 ref_drain93 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref94 drain ref_drain94 0
xref94 ref_drain94 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref95 drain ref_drain95 0
xref95 ref_drain95 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref96 drain ref_drain96 0
xref96 ref_drain96 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref97 drain ref_drain97 0
xref97 ref_drain97 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref98 drain ref_drain98 0
xref98 ref_drain98 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref99 drain ref_drain99 0
xref99 ref_drain99 wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmargin0 drain margin_drain0 0
xmargin0 margin_drain0 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin1 drain margin_drain1 0
xmargin1 margin_drain1 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin2 drain margin_drain2 0
xmargin2 margin_drain2 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin3 drain margin_drain3 0
xmargin3 margin_drain3 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin4 drain margin_drain4 0
xmargin4 margin_drain4 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin5 drain margin_drain5 0
xmargin5 margin_drain5 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin6 drain margin_drain6 0
xmargin6 margin_drain6 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin7 drain margin_drain7 0
xmargin7 margin_drain7 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin8 drain margin_drain8 0
xmargin8 margin_drain8 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin9 drain margin_drain9 0
xmargin9 margin_drain9 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin10 drain margin_drain10 0
xmargin10 margin_drain10 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin11 drain margin_drain11 0
xmargin11 margin_drain11 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin12 drain margin_drain12 0
xmargin12 margin_drain12 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin13 drain margin_drain13 0
xmargin13 margin_drain13 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin14 drain margin_drain14 0
xmargin14 margin_drain14 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin15 drain margin_drain15 0
xmargin15 margin_drain15 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin16 drain margin_drain16 0
xmargin16 margin_drain16 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin17 drain margin_drain17 0
xmargin17 margin_drain17 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin18 drain margin_drain18 0
xmargin18 margin_drain18 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin19 drain margin_drain19 0
xmargin19 margin_drain19 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin20 drain margin_drain20 0
xmargin20 margin_drain20 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin21 drain margin_drain21 0
xmargin21 margin_drain21 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin22 drain margin_drain22 0
xmargin22 margin_drain22 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin23 drain margin_drain23 0
xmargin23 margin_drain23 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin24 drain margin_drain24 0
xmargin24 margin_drain24 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin25 drain margin_drain25 0
xmargin25 margin_drain25 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin26 drain margin_drain26 0
xmargin26 margin_drain26 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin27 drain margin_drain27 0
xmargin27 margin_drain27 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin28 drain margin_drain28 0
xmargin28 margin_drain28 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin29 drain margin_drain29 0
xmargin29 margin_drain29 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin30 drain margin_drain30 0
xmargin30 margin_drain30 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin31 drain margin_drain31 0
xmargin31 margin_drain31 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin32 drain margin_drain32 0
xmargin32 margin_drain32 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin33 drain margin_drain33 0
xmargin33 margin_drain33 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin34 drain margin_drain34 0
xmargin34 margin_drain34 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin35 drain margin_drain35 0
xmargin35 margin_drain35 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin36 drain margin_drain36 0
xmargin36 margin_drain36 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin37 drain margin_drain37 0
xmargin37 margin_drain37 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin38 drain margin_drain38 0
xmargin38 margin_drain38 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin39 drain margin_drain39 0
xmargin39 margin_drain39 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin40 drain margin_drain40 0
xmargin40 margin_drain40 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin41 drain margin_drain41 0
xmargin41 margin_drain41 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin42 drain margin_drain42 0
xmargin42 margin_drain42 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin43 drain margin_drain43 0
xmargin43 margin_drain43 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin44 drain margin_drain44 0
xmargin44 margin_drain44 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin45 drain margin_drain45 0
xmargin45 margin_drain45 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin46 drain margin_drain46 0
xmargin46 margin_drain46 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin47 drain margin_drain47 0
xmargin47 margin_drain47 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin48 drain margin_drain48 0
xmargin48 margin_drain48 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin49 drain margin_drain49 0
xmargin49 margin_drain49 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin50 drain margin_drain50 0
xmargin50 margin_drain50 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin51 drain margin_drain51 0
xmargin51 margin_drain51 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin52 drain margin_drain52 0
xmargin52 margin_drain52 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin53 drain margin_drain53 0
xmargin53 margin_drain53 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin54 drain margin_drain54 0
xmargin54 margin_drain54 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin55 drain margin_drain55 0
xmargin55 margin_drain55 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin56 drain margin_drain56 0
xmargin56 margin_drain56 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin57 drain margin_drain57 0
xmargin57 margin_drain57 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin58 drain margin_drain58 0
xmargin58 margin_drain58 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin59 drain margin_drain59 0
xmargin59 margin_drain59 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin60 drain margin_drain60 0
xmargin60 margin_drain60 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin61 drain margin_drain61 0
xmargin61 margin_drain61 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin62 drain margin_drain62 0
xmargin62 margin_drain62 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin63 drain margin_drain63 0
xmargin63 margin_drain63 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin64 drain margin_drain64 0
xmargin64 margin_drain64 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin65 drain margin_drain65 0
xmargin65 margin_drain65 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin66 drain margin_drain66 0
xmargin66 margin_drain66 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin67 drain margin_drain67 0
xmargin67 margin_drain67 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin68 drain margin_drain68 0
xmargin68 margin_drain68 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin69 drain margin_drain69 0
xmargin69 margin_drain69 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin70 drain margin_drain70 0
xmargin70 margin_drain70 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin71 drain margin_drain71 0
xmargin71 margin_drain71 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin72 drain margin_drain72 0
xmargin72 margin_drain72 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin73 drain margin_drain73 0
xmargin73 margin_drain73 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin74 drain margin_drain74 0
xmargin74 margin_drain74 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin75 drain margin_drain75 0
xmargin75 margin_drain75 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin76 drain margin_drain76 0
xmargin76 margin_drain76 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin77 drain margin_drain77 0
xmargin77 margin_drain77 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin78 drain margin_drain78 0
xmargin78 margin_drain78 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin79 drain margin_drain79 0
xmargin79 margin_drain79 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin80 drain margin_drain80 0
xmargin80 margin_drain80 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin81 drain margin_drain81 0
xmargin81 margin_drain81 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin82 drain margin_drain82 0
xmargin82 margin_drain82 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin83 drain margin_drain83 0
xmargin83 margin_drain83 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin84 drain margin_drain84 0
xmargin84 margin_drain84 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin85 drain margin_drain85 0
xmargin85 margin_drain85 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin86 drain margin_drain86 0
xmargin86 margin_drain86 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin87 drain margin_drain87 0
xmargin87 margin_drain87 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin88 drain margin_drain88 0
xmargin88 margin_drain88 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin89 drain margin_drain89 0
xmargin89 margin_drain89 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin90 drain margin_drain90 0
xmargin90 margin_drain90 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin91 drain margin_drain91 0
xmargin91 margin_drain91 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin92 drain margin_drain92 0
xmargin92 margin_drain92 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin93 drain margin_drain93 0
xmargin93 margin_drain93 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin94 drain margin_drain94 0
xmargin94 margin_drain94 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin95 drain margin_drain95 0
xmargin95 margin_drain95 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin96 drain margin_drain96 0
xmargin96 margin_drain96 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin97 drain margin_drain97 0
xmargin97 margin_drain97 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin98 drain margin_drain98 0
xmargin98 margin_drain98 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
vmargin99 drain margin_drain99 0
xmargin99 margin_drain99 mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

.control
set num_threads=1
op
let cells = vector(100)
let refs = vector(100)
let margins = vector(100)
let k = 0
repeat 100
  let cells[k] = i(vcell$&k)
  let refs[k] = i(vref$&k)
  let margins[k] = i(vmargin$&k)
  let k = k + 1
end
* sigma over mean; the wordline level's own mismatch moves every device together and drops out
let cell_sigma_pct = sqrt(mean((cells - mean(cells)) ^ 2)) / mean(cells) * 100
let reference_sigma_pct = sqrt(mean((refs - mean(refs)) ^ 2)) / mean(refs) * 100
let margin_sigma_pct = sqrt(mean((margins - mean(margins)) ^ 2)) / mean(margins) * 100
print cell_sigma_pct reference_sigma_pct margin_sigma_pct
.endc
.end
