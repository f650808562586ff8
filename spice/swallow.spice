.subckt swallow_flop clock clockb d m mb q qb vdd vss

* master, open while clock is low
xmmtn d clockb m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmmtp d clock m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmmfn mb m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave pass gate and a few gates
xmmfp mb m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ slave pass gate and a few gates
xmmkpa mkp mb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
xmmkpb m clockb mkp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
xmmknb m clock mkn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
xmmkna mkn mb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal

* slave, open while clock is high
xmstn mb clock qb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmstp mb clockb qb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmqn q qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ counter logic and one pass gate
xmqp q qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ counter logic and one pass gate
xmskpa skp q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
xmskpb qb clock skp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
xmsknb qb clockb skn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
xmskna skn q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
.ends

.subckt swallow_latch d en enb n q vdd vss
xmtn d en n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmtp d enb n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmfn q n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a few gates
xmfp q n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ a few gates
xmkpa kp q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
xmkpb n en kp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
xmknb n enb kn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
xmkna kn q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked keeper, minimal
.ends

.subckt swallow clk ref align p[3] p[2] p[1] p[0] s mc fb fbb win vdd vss

* clock buffer
xmckan clockb clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half of the clock gates and the second stage
xmckap clockb clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half of the clock gates and the second stage
xmckbn clock clockb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ half of the clock gates
xmckbp clock clockb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ half of the clock gates
cwclk clk vss 3f   $ estimated wire
cwclockb clockb vss 12f   $ estimated wire
cwclock clock vss 12f   $ estimated wire

* release on a ref edge, then into the clock domain
* the hold is the cycle-0 state with mc low, so the first period after release is 2p vco periods
* armed is a flop with d = 1 and a clear, built as two set-reset stages on ref
xmrpa rpx align vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ timing set by ref, minimal
xmrpb primed ref rpx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmrpc primed primedb rpx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmrna rnx ref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmrnb primed primedb rnx vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmrnc primed align vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmrqn primedb primed vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, the same as the other release devices
xmrqp primedb primed vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, the same as the other release devices
xmapa apx armed vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmapb setb ref apx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmapc setb primed apx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmana anx ref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmanb setb primed anx vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmanc setb armed vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal
xmarpa arx align vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ one flop input, pmos pair doubled for its stack
xmarpb armed setb arx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ one flop input, pmos pair doubled for its stack
xmarna armed align vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one flop input, pmos pair doubled for its stack
xmarnb armed setb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one flop input, pmos pair doubled for its stack
xrun clock clockb armed runm runmb run runb vdd vss swallow_flop
cwprimed primed vss 1f   $ estimated wire
cwsetb setb vss 1f   $ estimated wire
cwarmed armed vss 2f   $ estimated wire
cwrun run vss 1f   $ estimated wire
cwrunb runb vss 2f   $ estimated wire

* p and s, taken from the middle of cycle 1 to the middle of cycle 2, far from the ref edge at which ctrl
* changes them. The window is the master of the win flop, so it cannot glitch.
* p[3] needs no latch, because 8 is the only legal code with p[2:0] = 000
xmcappa capx winm vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ four pass gates, pmos pair doubled for its stack
xmcappb captureb runb capx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ four pass gates, pmos pair doubled for its stack
xmcapna captureb winm vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ four pass gates, pmos pair doubled for its stack
xmcapnb captureb runb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ four pass gates, pmos pair doubled for its stack
xmcapin capture captureb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ four pass gates
xmcapip capture captureb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ four pass gates
xshadow2 p[2] capture captureb last2 last2b vdd vss swallow_latch
xshadow1 p[1] capture captureb last1 last1b vdd vss swallow_latch
xshadow0 p[0] capture captureb last0 last0b vdd vss swallow_latch
xshadows s capture captureb swallow swallowb vdd vss swallow_latch
cwcaptureb captureb vss 2f   $ estimated wire
cwcapture capture vss 2f   $ estimated wire
cwlast2 last2 vss 2f   $ estimated wire
cwlast2b last2b vss 2f   $ estimated wire
cwlast1 last1 vss 2f   $ estimated wire
cwlast1b last1b vss 2f   $ estimated wire
cwlast0 last0 vss 2f   $ estimated wire
cwlast0b last0b vss 2f   $ estimated wire
cwswallow swallow vss 2f   $ estimated wire

* johnson counter j0 to j3, cleared to 1000 at terminal count and through the hold
* zero holds j0 inverted, so every flop clears to 0
* cycles 0 to 7 hold 1000 1100 1110 1111 0111 0011 0001 0000
xmdzpa dzx load vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmdzpb dzero j3b dzx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmdzna dzero load vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xmdznb dzero j3b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xmd1pa d1x load vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmd1pb dj1 zero d1x vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmd1na dj1 load vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xmd1nb dj1 zero vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xmd2pa d2x load vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmd2pb dj2 j1b d2x vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmd2na dj2 load vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xmd2nb dj2 j1b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xmd3pa d3x load vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmd3pb dj3 j2b d3x vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmd3na dj3 load vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xmd3nb dj3 j2b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xzero clock clockb dzero zerom zerob zero j0 vdd vss swallow_flop
xj1 clock clockb dj1 j1next j1nextb j1 j1b vdd vss swallow_flop
xj2 clock clockb dj2 j2next j2nextb j2 j2b vdd vss swallow_flop
xj3 clock clockb dj3 j3next j3nextb j3 j3b vdd vss swallow_flop
cwdzero dzero vss 1f   $ estimated wire
cwdj1 dj1 vss 1f   $ estimated wire
cwdj2 dj2 vss 1f   $ estimated wire
cwdj3 dj3 vss 1f   $ estimated wire
cwzero zero vss 3f   $ estimated wire
cwj0 j0 vss 3f   $ estimated wire
cwj1 j1 vss 3f   $ estimated wire
cwj1b j1b vss 3f   $ estimated wire
cwj2 j2 vss 3f   $ estimated wire
cwj2b j2b vss 3f   $ estimated wire
cwj3 j3 vss 3f   $ estimated wire
cwj3b j3b vss 3f   $ estimated wire
cwzerob zerob vss 3f   $ estimated wire
cwj1nextb j1nextb vss 3f   $ estimated wire
cwj2nextb j2nextb vss 3f   $ estimated wire
cwj3next j3next vss 3f   $ estimated wire
cwj3nextb j3nextb vss 3f   $ estimated wire

* terminal count, 1111 for p = 4 up to 0000 for p = 8
* decoded from the next state on the master side and retimed by a latch open while clock is high,
* so terminal, load and mc follow the clock edge without the decode delay
xmznn zeronext zerob vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one pass gate and one gate
xmznp zeronext zerob vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ one pass gate and one gate
xmt0n zeronext last0 tail0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt0p zeronext last0b tail0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt0u tail0 last0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one for p = 4
xmt1an j1nextb last0b tail1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt1ap j1nextb last0 tail1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt1bn j2nextb last0 tail1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt1bp j2nextb last0b tail1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt2an tail0 last1b tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt2ap tail0 last1 tail vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt2bn tail1 last1 tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt2bp tail1 last1b tail vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmtlna tlx j3next vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, drives one pass gate
xmtlnb endsb tail tlx vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, drives one pass gate
xmtlpa endsb j3next vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, drives one pass gate
xmtlpb endsb tail vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, drives one pass gate
xmtena tex zeronext vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, drives one pass gate
xmtenb endeightb j3nextb tex vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, drives one pass gate
xmtepa endeightb zeronext vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, drives one pass gate
xmtepb endeightb j3nextb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal, drives one pass gate
xmt3an endsb last2 nextb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt3ap endsb last2b nextb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt3bn endeightb last2b nextb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmt3bp endeightb last2 nextb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xterminal nextb clock clockb terminalb terminal vdd vss swallow_latch
xmldna ldx terminalb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ four counter gates
xmldnb load run ldx vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ four counter gates
xmldpa load terminalb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ four counter gates
xmldpb load run vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ four counter gates
cwzeronext zeronext vss 1f   $ estimated wire
cwtail0 tail0 vss 1f   $ estimated wire
cwtail1 tail1 vss 1f   $ estimated wire
cwtail tail vss 1f   $ estimated wire
cwendsb endsb vss 1f   $ estimated wire
cwendeightb endeightb vss 1f   $ estimated wire
cwnextb nextb vss 1f   $ estimated wire
cwterminalb terminalb vss 1f   $ estimated wire
cwterminal terminal vss 1f   $ estimated wire
cwload load vss 4f   $ estimated wire

* modulus control
* mc is high through the terminal cycle, so presc23 takes it at the edge that starts cycle 0 and
* stretches that cycle to three ck periods. It settles within one q period of the edge before.
xmmcnna mcnx terminal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ fast edges into the mc driver
xmmcnnb mcb swallow mcnx vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ fast edges into the mc driver
xmmcnpa mcb terminal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ fast edges into the mc driver
xmmcnpb mcb swallow vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ fast edges into the mc driver
xmmcin mc mcb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ presc23 gates and their wire
xmmcip mc mcb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ presc23 gates and their wire
cwmcb mcb vss 1f   $ estimated wire
cwmc mc vss 10f   $ estimated wire to presc23

* window in cycle 2, state 1100 in cycle 1
xmwpa wx j1b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmwpb second j2 wx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ writes through a pass gate, pmos pair doubled for its stack
xmwna second j1b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xmwnb second j2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ writes through a pass gate, pmos pair doubled for its stack
xwin clock clockb second winm winmb winq winb vdd vss swallow_flop
xmwon win winb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pump_i switch gates and their wire
xmwop win winb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pump_i switch gates and their wire
cwsecond second vss 1f   $ estimated wire
cwwinm winm vss 2f   $ estimated wire
cwwinb winb vss 1f   $ estimated wire
cwwin win vss 10f   $ estimated wire to pump_i

* feedback, high for floor(p/2) cycles and half a cycle longer for odd p so that n = 10 is not at 40 %
* fbn is the counter bit that rises when fb falls: j2 for p = 4 and 5, j3 for 6 and 7, zero for 8
xmh1an j2 last1b half vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmh1ap j2 last1 half vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmh1bn j3 last1 half vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmh1bp j3 last1b half vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmh2an half last2 fbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmh2ap half last2b fbn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmh2bn zero last2b fbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xmh2bp zero last2 fbn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimal pass gate
xlate fbn clockb clock lateb late vdd vss swallow_latch
xmxna fbx fbn xnx vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the output stage
xmxnb xnx lateb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the output stage
xmxnc xnx last0b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the output stage
xmxpa fbx fbn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the output stage
xmxpb xpx lateb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the output stage
xmxpc fbx last0b xpx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the output stage
cwhalf half vss 1f   $ estimated wire
cwfbn fbn vss 2f   $ estimated wire
cwlateb lateb vss 1f   $ estimated wire
cwfbx fbx vss 3f   $ estimated wire

* fb and fbb, one inverter and one pass gate ahead of matched drivers
xmia fbxb fbx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ delay near the pass gate's
xmib fbxb fbx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ delay near the pass gate's
xmtn fbxd vdd fbx vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ always on, stands in for one inverter
xmtp fbxd vss fbx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ always on, stands in for one inverter
xmfa fb fbxb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ bbpd input and wire
xmfb fb fbxb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ bbpd input and wire
xmga fbb fbxd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the fb driver
xmgb fbb fbxd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as the fb driver
xmka fbb fb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak cross-coupled pair pulls the crossing together
xmkb fbb fb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak cross-coupled pair pulls the crossing together
xmla fb fbb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak cross-coupled pair pulls the crossing together
xmlb fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak cross-coupled pair pulls the crossing together
cwfbxb fbxb vss 1f   $ estimated wire
cwfbxd fbxd vss 1f   $ estimated wire
cwfb fb vss 5f   $ estimated wire to bbpd
cwfbb fbb vss 5f   $ estimated wire to bbpd
.ends
