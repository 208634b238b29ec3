* FCLK reset release of the central block: tie net, synchronisers, release flops and the FCLK tree
* Wires: the flow's signal wire capacitance for IHP (0.173 fF/um) over 10 um plus 8 um a load pin.
.param wire = 0.173f

* The settled run starts at the operating point with RST_N low and releases it after two FCLK
* periods. The ramp run brings the supply up in 1 ns and releases RST_N 5.4 ns after it. FCLK rises
* at its port every 800 ps from 0.4 ns, and RST_N rises 400 ps before an FCLK edge, so edge 1 is
* 400 ps after the release.
.param supply_start = {vdd}
.param release = 1.6n
vvdd vdd 0 pwl(0 {supply_start} 1n {vdd})
vvss vss 0 0

* sources of 50 ps edges into the port drivers, which invert them
vfclk fclk_source 0 pulse({vdd} 0 375p 50p 50p 350p 800p)
vrst rst_source 0 pwl(0 {vdd} {release - 25p} {vdd} {release + 25p} 0)

* port drivers and the RST_N port buffer
xfclk_driver fclk_source fclk vdd vss INV_X1
xrst_driver rst_source rst_n vdd vss INV_X1
xrst_buffer rst_n rst_n_in vdd vss BUF_X8

* FCLK tree
xfclk_root fclk fclk_root vdd vss INV_X4
xleaf0 fclk_root leaf0 vdd vss INV_X1
xleaf1 fclk_root leaf1 vdd vss INV_X1
xleaf2 fclk_root leaf2 vdd vss INV_X1
xleaf3 fclk_root leaf3 vdd vss INV_X1
xleaf4 fclk_root leaf4 vdd vss INV_X1
xleaf5 fclk_root leaf5 vdd vss INV_X1
xleaf6 fclk_root leaf6 vdd vss INV_X1
xleaf7 fclk_root leaf7 vdd vss INV_X1

* tie net
xone one vdd vss TIEHI

* synchronisers; CLK is idle high, where csync's master adds no charge to the tie net
xfsync0 one leaf1 rst_n_in fsync0 fsync0_n vdd vss DFFR_X1
xfsync1 fsync0 leaf1 rst_n_in fsync1 fsync1_n vdd vss DFFR_X1
xcsync0 one vdd rst_n_in csync0 csync0_n vdd vss DFFR_X1
xcsync1 csync0 vdd rst_n_in csync1 csync1_n vdd vss DFFR_X1
xcsync_spread0 csync1 csync_spread0 vdd vss INV_X1
xcsync_spread1 csync1 csync_spread1 vdd vss INV_X1

* release flops
xrelease0 one leaf1 fsync1 release0 release0_n vdd vss DFFR_X1
xrelease1 one leaf1 fsync1 release1 release1_n vdd vss DFFR_X1
xrelease2 one leaf2 fsync1 release2 release2_n vdd vss DFFR_X1
xrelease3 one leaf2 fsync1 release3 release3_n vdd vss DFFR_X1

* The flops that the release flops clear hold D low: only their CLK and RN pins load this circuit.
* divider, its copy, load root and branches
xdivider0 vss leaf0 release0 divider0 divider0_n vdd vss DFFR_X1
xdivider1 vss leaf0 release0 divider1 divider1_n vdd vss DFFR_X1
xdivider2 vss leaf0 release0 divider2 divider2_n vdd vss DFFR_X1
xdivider3 vss leaf0 release0 divider3 divider3_n vdd vss DFFR_X1
xdivider_copy vss leaf2 release0 divider_copy divider_copy_n vdd vss DFFR_X1
xload_root vss leaf2 release0 load_root load_root_n vdd vss DFFR_X1
xload_branch0 vss leaf3 release0 load_branch0 load_branch0_n vdd vss DFFR_X1
xload_branch1 vss leaf3 release0 load_branch1 load_branch1_n vdd vss DFFR_X1

* word register, whose clock stays low while the divider is cleared
xword0 vss vss release1 word0 word0_n vdd vss DFFR_X1
xword1 vss vss release1 word1 word1_n vdd vss DFFR_X1
xword2 vss vss release1 word2 word2_n vdd vss DFFR_X1
xword3 vss vss release1 word3 word3_n vdd vss DFFR_X1
xword4 vss vss release1 word4 word4_n vdd vss DFFR_X1
xword5 vss vss release1 word5 word5_n vdd vss DFFR_X1
xword6 vss vss release1 word6 word6_n vdd vss DFFR_X1
xword7 vss vss release1 word7 word7_n vdd vss DFFR_X1

* lane selects and stages, a pair of each on leaves 4 to 7
xselect0 vss leaf4 release2 select0 select0_n vdd vss DFFR_X1
xselect1 vss leaf4 release2 select1 select1_n vdd vss DFFR_X1
xstage0 vss leaf4 release2 stage0 stage0_n vdd vss DFFR_X1
xstage1 vss leaf4 release2 stage1 stage1_n vdd vss DFFR_X1
xselect2 vss leaf5 release2 select2 select2_n vdd vss DFFR_X1
xselect3 vss leaf5 release2 select3 select3_n vdd vss DFFR_X1
xstage2 vss leaf5 release2 stage2 stage2_n vdd vss DFFR_X1
xstage3 vss leaf5 release2 stage3 stage3_n vdd vss DFFR_X1
xselect4 vss leaf6 release3 select4 select4_n vdd vss DFFR_X1
xselect5 vss leaf6 release3 select5 select5_n vdd vss DFFR_X1
xstage4 vss leaf6 release3 stage4 stage4_n vdd vss DFFR_X1
xstage5 vss leaf6 release3 stage5 stage5_n vdd vss DFFR_X1
xselect6 vss leaf7 release3 select6 select6_n vdd vss DFFR_X1
xselect7 vss leaf7 release3 select7 select7_n vdd vss DFFR_X1
xstage6 vss leaf7 release3 stage6 stage6_n vdd vss DFFR_X1
xstage7 vss leaf7 release3 stage7 stage7_n vdd vss DFFR_X1

* wires, by load pins
cone one vss {wire * (10 + 8 * 6)}
cfclk fclk vss {wire * (10 + 8 * 1)}
cfclk_root fclk_root vss {wire * (10 + 8 * 8)}
cleaf0 leaf0 vss {wire * (10 + 8 * 4)}
cleaf1 leaf1 vss {wire * (10 + 8 * 4)}
cleaf2 leaf2 vss {wire * (10 + 8 * 4)}
cleaf3 leaf3 vss {wire * (10 + 8 * 2)}
cleaf4 leaf4 vss {wire * (10 + 8 * 4)}
cleaf5 leaf5 vss {wire * (10 + 8 * 4)}
cleaf6 leaf6 vss {wire * (10 + 8 * 4)}
cleaf7 leaf7 vss {wire * (10 + 8 * 4)}
crst_n rst_n vss {wire * (10 + 8 * 1)}
crst_n_in rst_n_in vss {wire * (10 + 8 * 4)}
cfsync0 fsync0 vss {wire * (10 + 8 * 1)}
cfsync1 fsync1 vss {wire * (10 + 8 * 4)}
ccsync0 csync0 vss {wire * (10 + 8 * 1)}
ccsync1 csync1 vss {wire * (10 + 8 * 2)}
crelease0 release0 vss {wire * (10 + 8 * 8)}
crelease1 release1 vss {wire * (10 + 8 * 8)}
crelease2 release2 vss {wire * (10 + 8 * 8)}
crelease3 release3 vss {wire * (10 + 8 * 8)}

* Each release flop's Q is sampled as its clock leaf rises through half the supply on each edge from
* edge 2, before that edge can reach Q, and its edge is the window's 9 less the samples that found it
* high. A flop's CLK to Q is well under 800 ps. 9 means not by edge 8, as does a leaf that never
* rises. A node that is not there is an ngspice error, and its flops also read 9.
.control
let edges = 8
let step = 20p
let period = 40
let first_settled = 2.0n
let first_ramp = 6.8n
set figure = _release_edge
foreach start settled ramp
  let first = first_$start
  let stop = first + (edges + 1) * 800p
  tran 20p $&stop
  linearize
  let last = length(v(vdd)) - 1
  let half = v(vdd)[last] / 2
  foreach flop 0 1 2 3
    let leaf = 1 + floor($flop / 2)
    let clock = v(leaf$&leaf)
    let q = v(release$flop)
    let index = floor(first / step)
    while (clock[index] >= half) & (index < last)
      let index = index + 1
    end
    while (clock[index] < half) & (index < last)
      let index = index + 1
    end
    let high = 0
    let k = 1
    while k <= edges
      let at = index + k * period
      if (at < last) & (clock[index] >= half) & (q[at] >= half)
        let high = high + 1
      end
      let k = k + 1
    end
    let edge = edges + 1 - high
    echo $start$figure = $&edge
    unlet clock q
  end
  alterparam supply_start = 0
  alterparam release = 6.4n
  reset
end
.endc
.end
