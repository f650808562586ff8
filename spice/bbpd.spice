.subckt bbpd_sense clk inl inr outl outr vdd vss
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fast first phase
xmil dl inl tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gain over the input ramp
xmir dr inr tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gain over the input ramp
xmnl outl outr dl vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration
xmnr outr outl dr vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration
xmpl outl outr vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration
xmpr outr outl vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration
xmql outl clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ precharge within half a cycle
xmqr outr clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ precharge within half a cycle
xmeq dl clk dr vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the last decision from dl and dr
cwoutl outl vss 2f   $ estimated wire
cwoutr outr vss 2f   $ estimated wire
.ends

.subckt bbpd ref fb fbb up dn vdd vss

* reference buffer
xmr1n refb ref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same input stage as fb and fbb
xmr1p refb ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78   $ same input stage as fb and fbb
xmr3n refc refb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ delay sized against the fb replica path
xmr3p refc refb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.6 ad=0.464 as=0.464 pd=3.78 ps=3.78   $ delay sized against the fb replica path
xmr4n refd refc vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ delay sized against the fb replica path
xmr4p refd refc vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ delay sized against the fb replica path
xmr2n clk refd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ drives tail and precharge gates
xmr2p clk refd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives tail and precharge gates
cwrefb refb vss 1f   $ estimated wire
cwrefc refc vss 1f   $ estimated wire
cwrefd refd vss 1f   $ estimated wire
cwclk clk vss 3f   $ estimated wire

* fb through a replica of the clock path
xmf1n fb1 fb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same input stage as ref
xmf1p fb1 fb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78   $ same input stage as ref
xmf2n fbclk fb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ copy of the clock driver
xmf2p fbclk fb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ copy of the clock driver
xreplicaf fbclk vdd vss fbdone fbidle vdd vss bbpd_sense   $ delays fb like the sampler delays its decision
xmf3n inl fbdone vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ drives the input gate
xmf3p inl fbdone vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ drives the input gate
cwfb1 fb1 vss 1f   $ estimated wire
cwfbclk fbclk vss 3f   $ estimated wire
cwinl inl vss 2f   $ estimated wire

* fbb through a replica of the clock path
xmg1n fbb1 fbb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same input stage as ref
xmg1p fbb1 fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78   $ same input stage as ref
xmg2n fbb2 fbb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches the fb output stage
xmg2p fbb2 fbb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ matches the fb output stage
xmg3n fbbclk fbb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ copy of the clock driver
xmg3p fbbclk fbb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ copy of the clock driver
xreplicab fbbclk vdd vss inr fbbidle vdd vss bbpd_sense   $ delays fbb like the sampler delays its decision
cwfbb1 fbb1 vss 1f   $ estimated wire
cwfbb2 fbb2 vss 1f   $ estimated wire
cwfbbclk fbbclk vss 3f   $ estimated wire

* sampler
xsense clk inl inr outl outr vdd vss bbpd_sense

* hold latch
xmsln setl outl vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same load on both sense outputs in every state
xmslp setl outl vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ same load on both sense outputs in every state
xmsrn setr outr vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same load on both sense outputs in every state
xmsrp setr outr vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ same load on both sense outputs in every state
xmla1 qa setr vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ nor pull-down
xmla2 qa qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ nor pull-down
xmla3 na qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ two-high stack
xmla4 qa setr na vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ two-high stack
xmlb1 qb setl vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ nor pull-down
xmlb2 qb qa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ nor pull-down
xmlb3 nb qa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ two-high stack
xmlb4 qb setl nb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ two-high stack
cwsetl setl vss 1f   $ estimated wire
cwsetr setr vss 1f   $ estimated wire
cwqa qa vss 2f   $ estimated wire
cwqb qb vss 2f   $ estimated wire

* output drivers
xmua up qa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ pump switch gates and their wire
xmub up qa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ pump switch gates and their wire
xmda dn qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ pump switch gates and their wire
xmdb dn qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ pump switch gates and their wire
.ends
