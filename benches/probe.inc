* ============================================================================
* probe.inc
* Middlebrook double-injection loop probe, differential and common mode
* ============================================================================

* The deck sets probe (the instance suffix), drive and load (node prefixes)
* and probe_file, with voltage probes vprb{probe}p/n from {drive}p/n to
* {load}p/n and current probes iprb{probe}p/n into {load}p/n.
* T = (Tv Ti - 1) / (Tv + Ti + 2).

.control

* differential, voltage then current
alter @vprb{$probe}p[acmag] = 1
alter @vprb{$probe}n[acmag] = 1
alter @vprb{$probe}n[acphase] = 180
ac dec 20 1k 10g
set dm_voltage = $curplot
alter @vprb{$probe}p[acmag] = 0
alter @vprb{$probe}n[acmag] = 0
alter @iprb{$probe}p[acmag] = 1
alter @iprb{$probe}n[acmag] = 1
alter @iprb{$probe}n[acphase] = 180
ac dec 20 1k 10g
set dm_current = $curplot

* common mode, voltage then current
alter @iprb{$probe}p[acmag] = 0
alter @iprb{$probe}n[acmag] = 0
alter @iprb{$probe}n[acphase] = 0
alter @vprb{$probe}p[acmag] = 1
alter @vprb{$probe}n[acmag] = 1
alter @vprb{$probe}n[acphase] = 0
ac dec 20 1k 10g
set cm_voltage = $curplot
alter @vprb{$probe}p[acmag] = 0
alter @vprb{$probe}n[acmag] = 0
alter @iprb{$probe}p[acmag] = 1
alter @iprb{$probe}n[acmag] = 1
ac dec 20 1k 10g
set cm_current = $curplot
alter @iprb{$probe}p[acmag] = 0
alter @iprb{$probe}n[acmag] = 0

let tvd = -({$dm_voltage}.v({$drive}p) - {$dm_voltage}.v({$drive}n)) / ({$dm_voltage}.v({$load}p) - {$dm_voltage}.v({$load}n))
let iwd = {$dm_current}.vprb{$probe}p#branch - {$dm_current}.vprb{$probe}n#branch
let tid = -iwd / (2 + iwd)
let tdm = (tvd*tid - 1) / (tvd + tid + 2)
let tvc = -({$cm_voltage}.v({$drive}p) + {$cm_voltage}.v({$drive}n)) / ({$cm_voltage}.v({$load}p) + {$cm_voltage}.v({$load}n))
let iwc = {$cm_current}.vprb{$probe}p#branch + {$cm_current}.vprb{$probe}n#branch
let tic = -iwc / (2 + iwc)
let tcm = (tvc*tic - 1) / (tvc + tic + 2)

let tdm_re = real(tdm)
let tdm_im = imag(tdm)
let tcm_re = real(tcm)
let tcm_im = imag(tcm)
set wr_singlescale
set wr_vecnames
wrdata $probe_file tdm_re tdm_im tcm_re tcm_im
.endc
