# krebb_core layout on the kit's device generators, written to build/layout/krebb_core.gds

# Device sizes from cells/krebb_*.spice, in um. A device of several copies is drawn as that many
# parallel devices of W/copies each, and each copy has one or two fingers. Two fingers share
# their drain, which halves the junction and the contact column of a starved node.
# name         model W     L     copies fingers drain       gate        source
set devices {
  buffer1n     n     0.42  0.15  1      1      go_b        MON_GO      VSS
  buffer1p     p     0.84  0.15  1      1      go_b        MON_GO      VDD
  buffer2n     n     1     0.15  1      1      go          go_b        VSS
  buffer2p     p     2     0.15  1      1      go          go_b        VDD
  nora         n     0.42  0.15  1      1      done_b      nfirst      VSS
  norb         n     0.42  0.15  1      1      done_b      MON_NSLOW   VSS
  norpa        p     0.84  0.15  1      1      done_stack  nfirst      VDD
  norpb        p     0.84  0.15  1      1      done_b      MON_NSLOW   done_stack
  donen        n     0.42  0.15  1      1      MON_DONE    done_b      VSS
  donep        p     0.84  0.15  1      1      MON_DONE    done_b      VDD

  n_starve1    n     28    1.86  1      2      n_fall1     IBIAS       n_tail1
  n_pulldown1  n     1     0.15  1      1      n_tail1     go          VSS
  n_hold1a     n     0.42  1     1      1      n_hold1_b   go          VSS
  n_hold1b     p     0.42  1     1      1      n_hold1_b   go          VDD
  n_hold1c     n     0.42  1     1      1      n_hold1     n_hold1_b   VSS
  n_hold1d     p     0.42  1     1      1      n_hold1     n_hold1_b   VDD
  n_reset1     p     0.42  0.15  1      1      n_fall1     n_hold1     VDD
  n_restoren1  n     4     0.5   1      1      n_rise1     n_fall1     VSS
  n_restorep1  p     1.68  0.5   1      1      n_rise1     n_fall1     VDD
  n_starve2    n     28    1.86  1      2      n_fall2     IBIAS       n_tail2
  n_pulldown2  n     1     0.15  1      1      n_tail2     n_rise1     VSS
  n_hold2a     n     0.42  1     1      1      n_hold2_b   n_rise1     VSS
  n_hold2b     p     0.42  1     1      1      n_hold2_b   n_rise1     VDD
  n_hold2c     n     0.42  1     1      1      n_hold2     n_hold2_b   VSS
  n_hold2d     p     0.42  1     1      1      n_hold2     n_hold2_b   VDD
  n_reset2     p     0.42  0.15  1      1      n_fall2     n_hold2     VDD
  n_restoren2  n     4     0.5   1      1      nout        n_fall2     VSS
  n_restorep2  p     1.68  0.5   1      1      nout        n_fall2     VDD

  p_inputn     n     0.42  0.15  1      1      p_fall0     go          VSS
  p_inputp     p     0.84  0.15  1      1      p_fall0     go          VDD
  p_starve1a   p     50    2     2      2      p_rise1     vbp1        p_head1
  p_starve1b   p     50    2     2      2      p_rise1     vbp2        p_head1
  p_pullup1    p     2     0.15  1      1      p_head1     p_fall0     VDD
  p_hold1a     n     0.42  1     1      1      p_hold1_b   p_fall0     VSS
  p_hold1b     p     0.42  1     1      1      p_hold1_b   p_fall0     VDD
  p_hold1c     n     0.42  1     1      1      p_hold1     p_hold1_b   VSS
  p_hold1d     p     0.42  1     1      1      p_hold1     p_hold1_b   VDD
  p_reset1     n     0.42  0.15  1      1      p_rise1     p_hold1     VSS
  p_restorep1  p     4     0.5   1      1      p_fall1     p_rise1     VDD
  p_restoren1  n     0.42  1     1      1      p_fall1     p_rise1     VSS
  p_starve2a   p     50    2     2      2      p_rise2     vbp1        p_head2
  p_starve2b   p     50    2     2      2      p_rise2     vbp2        p_head2
  p_pullup2    p     2     0.15  1      1      p_head2     p_fall1     VDD
  p_hold2a     n     0.42  1     1      1      p_hold2_b   p_fall1     VSS
  p_hold2b     p     0.42  1     1      1      p_hold2_b   p_fall1     VDD
  p_hold2c     n     0.42  1     1      1      p_hold2     p_hold2_b   VSS
  p_hold2d     p     0.42  1     1      1      p_hold2     p_hold2_b   VDD
  p_reset2     n     0.42  0.15  1      1      p_rise2     p_hold2     VSS
  p_restorep2  p     4     0.5   1      1      p_fall2     p_rise2     VDD
  p_restoren2  n     0.42  1     1      1      p_fall2     p_rise2     VSS
  p_outputn    n     0.42  0.15  1      1      pout        p_fall2     VSS
  p_outputp    p     0.84  0.15  1      1      pout        p_fall2     VDD

  a_pa         p     0.42  0.5   1      1      a_latch_a   nout        VDD
  a_na         n     1     0.5   1      1      a_latch_a   nout        a_stack_a
  a_pfa        p     1     0.15  1      1      a_latch_a   a_latch_b   VDD
  a_nfa        n     1     0.3   1      1      a_stack_a   a_latch_b   VSS
  a_pb         p     0.42  0.5   1      1      a_latch_b   pout        VDD
  a_nb         n     1     0.5   1      1      a_latch_b   pout        a_stack_b
  a_pfb        p     1     0.15  1      1      a_latch_b   a_latch_a   VDD
  a_nfb        n     1     0.3   1      1      a_stack_b   a_latch_a   VSS
  a_poa        p     0.42  0.15  1      1      nfirst      a_latch_a   a_latch_b
  a_noa        n     0.42  0.15  1      1      nfirst      a_latch_a   VSS
  a_pob        p     0.42  0.15  1      1      MON_NSLOW   a_latch_b   a_latch_a
  a_nob        n     0.42  0.15  1      1      MON_NSLOW   a_latch_b   VSS

  b_diode_n    n     24.6  16.3  2      1      IBIAS       IBIAS       VSS
  b_sink_p1    n     24.6  16.3  2      1      vbp1        IBIAS       VSS
  b_sink_p2    n     24.6  16.3  2      1      vbp2        IBIAS       VSS
  b_diode_p1a  n     32.6  12.3  1      1      VDD         VDD         b_p1mid
  b_diode_p1b  n     32.6  12.3  1      1      b_p1mid     b_p1mid     vbp1
  b_diode_p2   p     53.9  14.9  3      1      vbp2        vbp2        VDD

  dummy_p      p     25    2     1      2      VNW         VNW         VNW
  dummy_n      n     28    1.86  1      2      VPW         VPW         VPW
}

# MIM units, W = L = 30 um: top plate, bottom plate, count
set capacitors {
  IBIAS VDD  1
  vbp1  VSS  1
  vbp2  VSS  1
}

# Row segments, left to right. Each device or copy (NAME:K) shares its guard ring with its
# neighbour. gap:W leaves W um free, beside:NAME sets the next device half a short pitch right
# of NAME in the row above, so that the drops of the two rows interleave, and at:NAME@DX sets
# its centre DX um right of the centre of NAME. The P-line starving devices run VBP1, VBP2,
# VBP2, VBP1 in each stage so that both see the same gradient.
# The N-line stages are set under their reset and restoring PMOS, and the P-line reset and
# restoring NMOS under the starving devices, with each drop of a starved node either on a
# starving drain column or well clear of the source columns, so that the starved nodes need
# only a few microns of track.
proc starving {stage} {
  return [list p_starve${stage}a:1 p_starve${stage}b:1 p_starve${stage}b:2 p_starve${stage}a:2]
}
set segments [list \
  left_p   p VNW  [list dummy_p buffer1p buffer2p p_inputp p_hold1b p_hold1d p_pullup1 {*}[starving 1] p_restorep1 n_hold1b n_hold1d gap:1.45 n_restorep1 n_reset1 dummy_p] \
  left_n   n VPW  [list dummy_n beside:buffer1p buffer1n buffer2n p_inputn p_hold1a p_hold1c at:p_starve1a:1@0.22 p_reset1 at:p_starve1b:1@0 p_restoren1 at:n_hold1b@-1.45 n_hold1a n_hold1c n_pulldown1 at:n_restorep1@0 n_restoren1 n_starve1 dummy_n] \
  iso_a    p b_p1mid [list b_diode_p1a] \
  bias_p   p VDD  [list b_diode_p2:1 b_diode_p2:2 b_diode_p2:3] \
  iso_b    p vbp1 [list b_diode_p1b] \
  bias_n   n VSS  [list b_sink_p1:1 b_sink_p2:1 b_diode_n:1 b_diode_n:2 b_sink_p2:2 b_sink_p1:2] \
  right_p  p VNW  [list dummy_p p_hold2b p_hold2d p_pullup2 {*}[starving 2] p_restorep2 p_outputp n_hold2b n_hold2d gap:1.45 n_restorep2 n_reset2 gap:1.09 a_pb a_pfb a_pob a_poa a_pfa a_pa norpa norpb donep dummy_p] \
  right_n  n VPW  [list dummy_n beside:p_hold2b p_hold2a p_hold2c at:p_starve2a:1@0.22 p_reset2 at:p_starve2b:1@0 p_restoren2 at:p_outputp@-1.45 p_outputn n_hold2a n_hold2c n_pulldown2 at:n_restorep2@0 n_restoren2 n_starve2 beside:a_pb a_nb a_nfb a_nob a_noa a_nfa a_na nora norb donen dummy_n] \
]

# Channel tracks, top to bottom. Nets on one track must not overlap in x. Every starved node
# sits between a quiet track and its own stage's head or tail, the bias nets sit between
# supplies, and VPW runs between the two lines' long stage-to-stage nets, p_fall1 and n_rise1,
# which coupled by 5 fF across two free tracks without it.
set tracks {
  {VDD} {vbp2} {vbp1} {VNW} {p_rise1 p_rise2 MON_DONE} {p_head1 b_p1mid p_head2 done_stack}
  {p_fall0 n_hold1 p_hold2 p_fall2 n_hold2 a_latch_a} {p_hold1_b p_fall1 n_hold2_b a_latch_b}
  {MON_GO p_hold1 n_hold1_b p_hold2_b pout nfirst} {VPW} {go_b MON_NSLOW} {go n_rise1 a_stack_b a_stack_a}
  {nout done_b} {n_tail1 n_tail2} {n_fall1 n_fall2} {VSS} {IBIAS}
}
set wide_nets {VDD VSS}
set ports {MON_GO MON_NSLOW MON_DONE IBIAS VDD VSS VPW VNW}

# Floorplan, in um
set pitch 0.7
set track_width 0.34
set power_width 1.2
set channel_margin 0.5
set hole_margin 7.0
set segment_gap 3.0
set iso_margin 2.0
set bias_gap 5.0
set bias_shift 1.5

# Geometry helpers
proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

set shapes {}
set owner ""
proc rect {layer x1 y1 x2 y2 {net ""}} {
  global shapes owner
  set x1 [grid $x1]; set y1 [grid $y1]; set x2 [grid $x2]; set y2 [grid $y2]
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
  if {$net ne ""} { lappend shapes [list $layer $x1 $y1 $x2 $y2 $net $owner] }
}

# via1 and via2 pads are stretched along y to meet the metal end rules
proc via1 {x y net} {
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $net
  rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
  rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}] $net
}
proc via2 {x y net} {
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] $net
  rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}] $net
  rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}] $net
}
proc via3 {x y net} {
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $net
  rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}] $net
  rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}] $net
}

# Vertical wire on layer from y1 to y2 with its via stack onto the m3 track at y2
proc drop {layer x y1 y2 net width} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}] $net
  if {$layer eq "m1"} { via1 $x $y2 $net }
  if {$layer in {m1 m2}} { via2 $x $y2 $net }
  if {$layer eq "m4"} { via3 $x $y2 $net }
  track_reach $net $x
}

set reach [dict create]
proc track_reach {net x} {
  global reach
  dict lappend reach $net $x
}

# Device cells
set made [dict create]
proc make_device {model w l fingers row height sides_tapped} {
  global made
  set key [list $model $w $l $fingers $row $height $sides_tapped]
  if {[dict exists $made $key]} { return [dict get $made $key] }
  if {$model eq "n"} {
    set generator sky130::sky130_fd_pr__nfet_01v8
    set contact 0.275
  } else {
    set generator sky130::sky130_fd_pr__pfet_01v8
    set contact 0.32
  }
  set side [side_of $l]
  set core_height [expr {$w + $contact + 0.295}]
  set ring_y [expr {($height - $core_height) / 2.0}]
  if {$row eq "p"} {
    set sides [list topc 0 botc 1 viagt 100 viagb 0]
  } else {
    set sides [list topc 1 botc 0 viagt 0 viagb 100]
  }
  # Wide devices keep first metal only near the channel end of each contact column, which
  # takes a fifth off the P-line's starved nodes. The local interconnect carries the rest.
  set coverage 100
  if {$w >= 5} { set coverage [string map {p +20 n -20} $row] }
  set cell [magic::gencell_makecell $generator w $w l $l nf $fingers m 1 guard 1 \
      {*}$sides glc $sides_tapped grc $sides_tapped viagl 0 viagr 0 viasrc $coverage viadrn $coverage \
      set_x_to_guard $side set_y_to_guard $ring_y]
  load $cell
  box values -1000000 -1000000 1000000 1000000
  select area [expr {$model eq "n" ? "nfet" : "pfet"}]
  set gate [lmap value [select bbox] { expr {$value / 200.0} }]
  select clear
  load krebb_core
  set info [dict create cell $cell gate $gate contact $contact \
      width [device_width $l $fingers] l $l fingers $fingers]
  dict set made $key $info
  return $info
}

# Devices up to 1 um long share one pitch, so that the two rows can be set half a pitch apart
# and their drops interleave. The shorter ones get room beside the drain for the gate's drop.
set short_pitch 2.9
proc side_of {l} {
  global short_pitch
  return [expr {$l <= 1.0 ? ($short_pitch - $l - 0.58) / 2.0 : 0.425}]
}

proc device_width {l fingers} {
  return [expr {$fingers * $l + ($fingers - 1) * 0.29 + 0.58 + 2 * [side_of $l]}]
}

proc device_height {model w} {
  return [expr {$w + ($model eq "n" ? 0.275 : 0.32) + 0.295 + 0.69}]
}

# Channel track positions
set track_of [dict create]
set y [expr {-$channel_margin}]
foreach group $tracks {
  set width $track_width
  foreach net $group { if {$net in $wide_nets} { set width $power_width } }
  set y [expr {$y - $width / 2.0}]
  foreach net $group { dict set track_of $net [list $y $width] }
  set y [expr {$y - $width / 2.0 - ($pitch - $track_width)}]
}
set channel_bottom [expr {$y - $channel_margin + ($pitch - $track_width)}]

# Device table lookup
set table [dict create]
foreach {name model w l copies fingers drain gate source} $devices {
  dict set table $name [list $model $w $l $copies $fingers $drain $gate $source]
}

cellname create krebb_core
load krebb_core
drc off

# Placement and device wiring
proc place_segment {name row body entries x0} {
  global table track_of channel_bottom segment_box rails rings owner centres short_pitch
  set heights {}
  foreach entry $entries {
    if {[regexp {^(gap|beside|at):} $entry]} continue
    lassign [dict get $table [lindex [split $entry :] 0]] model w l copies fingers
    lappend heights [device_height $model [expr {double($w) / $copies / $fingers}]]
  }
  set height [tcl::mathfunc::max {*}$heights]
  # Side contacts of two rings of unequal height would clash where they meet, so only rows
  # of one height get them; the others are tapped along their top and bottom.
  set sides_tapped [expr {[tcl::mathfunc::min {*}$heights] == $height}]
  set height [expr {ceil($height * 100.0) / 100.0}]
  if {$row eq "p"} { set yc [expr {$height / 2.0}] } else { set yc [expr {$channel_bottom - $height / 2.0}] }
  set x $x0
  set last_end ""
  set last_height ""
  set outline {}
  set anchor ""
  foreach entry $entries {
    if {[string match gap:* $entry]} {
      set x [expr {$x + [lindex [split $entry :] 1]}]
      continue
    }
    if {[string match beside:* $entry]} {
      set anchor [list [string range $entry 7 end] [expr {$short_pitch / 2.0}]]
      continue
    }
    if {[string match at:* $entry]} {
      set anchor [split [string range $entry 3 end] @]
      continue
    }
    set device [lindex [split $entry :] 0]
    set owner $entry
    lassign [dict get $table $device] model w l copies fingers drain gate source
    # Each ring is as tall as its own device and sits on the channel edge of the row, so that
    # a small device beside a wide one keeps its drops short
    set w_finger [expr {double($w) / $copies / $fingers}]
    set device_height [expr {ceil([device_height $model $w_finger] * 100.0) / 100.0}]
    set info [make_device $model $w_finger $l $fingers $row $device_height $sides_tapped]
    if {$anchor ne ""} {
      lassign $anchor anchor_name offset
      set wanted [expr {[dict get $centres $anchor_name] + $offset - [dict get $info width] / 2.0}]
      if {$wanted < $x - 0.001} { error "$entry cannot sit at $anchor_name" }
      set x $wanted
      set anchor ""
    }
    # Two rings closer than the tap spacing are joined into one tap, and their contacts
    # need at least half a micron between them
    if {$last_end ne "" && $x - $last_end > 0.001 && $x - $last_end < 0.5} { error "$entry is [format %.3f [expr {$x - $last_end}]] um from its neighbour" }
    if {$last_end ne "" && $x - $last_end > 0.001 && $x - $last_end < 1.0} {
      set joined [expr {min($last_height, $device_height) + 0.085}]
      if {$row eq "p"} { set bottom -0.085; set top $joined } else {
        set bottom [expr {$channel_bottom - $joined}]; set top [expr {$channel_bottom + 0.085}]
      }
      rect [expr {$model eq "p" ? "nsd" : "psd"}] $last_end $bottom $x $top
    }
    if {$row eq "p"} { set yc [expr {$device_height / 2.0}] } else { set yc [expr {$channel_bottom - $device_height / 2.0}] }
    set cx [grid [expr {$x + [dict get $info width] / 2.0}]]
    box position 0 0
    getcell [dict get $info cell] child 0 0 parent ${cx}um ${yc}um
    dict set centres $entry $cx
    lassign [dict get $info gate] gx1 gy1 gx2 gy2
    set drain_x [expr {$cx + $gx1 - 0.145}]
    set source_x [expr {$cx + $gx2 + 0.145}]
    set columns [list $drain $drain_x $source $source_x]
    set gates [list [expr {$cx + ($gx1 + $gx2) / 2.0}]]
    if {$fingers == 2} {
      set columns [list $source $drain_x $drain [expr {$cx + ($gx1 + $gx2) / 2.0}] $source $source_x]
      set gates [list [expr {$cx + $gx1 + $l / 2.0}] [expr {$cx + $gx2 - $l / 2.0}]]
    }
    if {$row eq "p"} {
      set end [expr {$yc + $gy1}]
      set pad [expr {$end + 0.16}]
      set contact [expr {$end - [dict get $info contact]}]
    } else {
      set end [expr {$yc + $gy2}]
      set pad [expr {$end - 0.16}]
      set contact [expr {$end + [dict get $info contact]}]
    }
    foreach {net column} $columns {
      via1 $column $pad $net
      drop m2 $column $pad [lindex [dict get $track_of $net] 0] $net 0.2
    }
    if {$l < 1.0} {
      set gate_x [expr {$drain_x - 0.45}]
      rect m1 [expr {$gate_x - 0.1}] [expr {$contact - 0.115}] [expr {$cx + ($gx1 + $gx2) / 2.0}] [expr {$contact + 0.115}] $gate
      set gates [list $gate_x]
    }
    foreach gate_x $gates {
      drop m1 $gate_x $contact [lindex [dict get $track_of $gate] 0] $gate 0.2
    }
    set outer [expr {$row eq "p" ? $device_height : $channel_bottom - $device_height}]
    lappend outline [list $x [expr {$x + [dict get $info width]}] $outer]
    set x [expr {$x + [dict get $info width]}]
    set last_end $x
    set last_height $device_height
  }
  set owner ""
  if {$row eq "p"} { set yc [expr {$height / 2.0}] } else { set yc [expr {$channel_bottom - $height / 2.0}] }
  set rail [expr {$row eq "p" ? $yc + $height / 2.0 : $yc - $height / 2.0}]
  dict set rings $name $outline
  dict set segment_box $name [list $x0 [expr {$yc - $height / 2.0}] $x [expr {$yc + $height / 2.0}]]
  dict set rails $name [list $body $x0 $x $rail $row]
  return $x
}

proc segment_width {entries} {
  global table
  set width 0
  foreach entry $entries {
    if {[string match gap:* $entry]} {
      set width [expr {$width + [lindex [split $entry :] 1]}]
      continue
    }
    if {[regexp {^(beside|at):} $entry]} continue
    lassign [dict get $table [lindex [split $entry :] 0]] model w l copies fingers
    set width [expr {$width + [device_width $l $fingers]}]
  }
  return $width
}

set segment_box [dict create]
set rails [dict create]
set rings [dict create]
set centres [dict create]
foreach {name row body entries} $segments { dict set segment_entries $name [list $row $body $entries] }
proc place {name x0} {
  global segment_entries
  lassign [dict get $segment_entries $name] row body entries
  return [place_segment $name $row $body $entries $x0]
}
proc width_of {name} {
  global segment_entries
  return [segment_width [lindex [dict get $segment_entries $name] 2]]
}

# Left half, bias group in the hole, right half
set left_edge 0
set left_end [expr {max([place left_p $left_edge], [place left_n $left_edge])}]
set hole_left [expr {$left_end + $segment_gap}]
set iso_width [expr {[width_of iso_a] + 2 * $iso_margin}]
set bias_p_width [expr {2 * ($iso_width + $bias_gap) + [width_of bias_p]}]
set bias_width [expr {max($bias_p_width, [width_of bias_n])}]
set bias_left [expr {$hole_left + $hole_margin}]
set x [expr {$bias_left + ($bias_width - $bias_p_width) / 2.0 + $iso_margin}]
set x [expr {[place iso_a $x] + $iso_margin + $bias_gap}]
set x [expr {[place bias_p $x] + $bias_gap + $iso_margin}]
place iso_b $x
place bias_n [grid [expr {$bias_left + ($bias_width - [width_of bias_n]) / 2.0 + $bias_shift}]]
set hole_right [expr {$bias_left + $bias_width + $hole_margin}]
set right_start [expr {$hole_right + $segment_gap}]
set right_end [expr {max([place right_p $right_start], [place right_n $right_start])}]

# Body rails: a strap that follows the outer side of the rings, stepping along a shared
# ring side where two heights meet and across a gap at the lower ring's height, and a drop
# to the body's track at the end of the segment that faces the hole
foreach {name rail} $rails {
  lassign $rail net x1 x2 y row
  set link [expr {$name in {left_p left_n iso_a} ? $x2 + 0.6 : $x1 - 0.6}]
  set previous ""
  foreach ring [dict get $rings $name] {
    lassign $ring left right outer
    rect m1 [expr {$left - 0.15}] [expr {$outer - 0.115}] [expr {$right + 0.15}] [expr {$outer + 0.115}] $net
    if {$previous ne ""} {
      lassign $previous last_left last_right last_outer
      set inner [expr {$row eq "p" ? min($outer, $last_outer) : max($outer, $last_outer)}]
      rect m1 [expr {$last_right - 0.115}] [expr {$inner - 0.115}] [expr {$left + 0.115}] [expr {$inner + 0.115}] $net
      foreach {step_x step_y} [list $last_right $last_outer $left $outer] {
        rect m1 [expr {$step_x - 0.115}] [expr {min($inner, $step_y) - 0.115}] [expr {$step_x + 0.115}] [expr {max($inner, $step_y) + 0.115}] $net
      }
    }
    set previous $ring
  }
  rect m1 [expr {min($x1, $link) - 0.15}] [expr {$y - 0.115}] [expr {max($x1, $link) + 0.15}] [expr {$y + 0.115}] $net
  rect m1 [expr {min($x2, $link) - 0.15}] [expr {$y - 0.115}] [expr {max($x2, $link) + 0.15}] [expr {$y + 0.115}] $net
  drop m1 $link $y [lindex [dict get $track_of $net] 0] $net 0.3
}

# Wells of each row: one N-well over every P segment, and the deep n-well with a hole for the bias
foreach name {left_p right_p} {
  lassign [dict get $segment_box $name] x1 y1 x2 y2
  rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
}
lassign [dict get $segment_box bias_p] x1 y1 x2 y2
rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]

# Core deep n-well: outer ring and the hole ring, both on VNW through the N-well between them
set top 0
set bottom $channel_bottom
foreach {name box} $segment_box {
  lassign $box x1 y1 x2 y2
  set top [expr {max($top, $y2)}]
  set bottom [expr {min($bottom, $y1)}]
}
set hole [list $hole_left [expr {$bottom - $hole_margin}] $hole_right [expr {$top + $hole_margin + $iso_margin}]]
lassign $hole hx1 hy1 hx2 hy2
set outer [list [expr {$left_edge - 3.0}] [expr {$hy1 - 4.0}] [expr {$right_end + 3.0}] [expr {$hy2 + 4.0}]]
lassign $outer ox1 oy1 ox2 oy2
box values [grid $ox1]um [grid $oy1]um [grid $ox2]um [grid $oy2]um
sky130::deep_nwell_draw
box values [grid $hx1]um [grid $hy1]um [grid $hx2]um [grid $hy2]um
erase dnwell
rect nwell [expr {$ox1 + 0.5}] [expr {$hy2 - 0.4}] [expr {$ox2 - 0.5}] [expr {$oy2 - 0.5}]
rect nwell [expr {$ox1 + 0.5}] [expr {$oy1 + 0.5}] [expr {$ox2 - 0.5}] [expr {$hy1 + 0.4}]
rect nwell [expr {$hx1 - 1.03}] $hy1 [expr {$hx1 + 0.4}] $hy2
rect nwell [expr {$hx2 - 0.4}] $hy1 [expr {$hx2 + 1.03}] $hy2
foreach x [list [expr {$hx1 - 0.3}] [expr {$hx2 + 0.3}]] {
  rect nsd [expr {$x - 0.185}] [expr {$hy1 + 0.5}] [expr {$x + 0.185}] [expr {$hy2 - 0.5}]
  rect li [expr {$x - 0.085}] [expr {$hy1 + 0.5}] [expr {$x + 0.085}] [expr {$hy2 - 0.5}]
  rect nsc [expr {$x - 0.085}] [expr {$hy1 + 0.8}] [expr {$x + 0.085}] [expr {$hy2 - 0.8}]
}

# Isolated P-wells of the VBP1 diodes, each ring on VDD, drawn after the hole is cut
foreach name {iso_a iso_b} {
  lassign [dict get $segment_box $name] x1 y1 x2 y2
  set dx1 [expr {$x1 - $iso_margin}]; set dy1 [expr {$y1 - $iso_margin}]
  set dx2 [expr {$x2 + $iso_margin}]; set dy2 [expr {$y2 + $iso_margin}]
  box values [grid $dx1]um [grid $dy1]um [grid $dx2]um [grid $dy2]um
  sky130::deep_nwell_draw
  set tie [expr {$dx1 + 0.6}]
  set tie_y [expr {$dy1 - 0.03}]
  rect mcon [expr {$tie - 0.085}] [expr {$tie_y - 0.085}] [expr {$tie + 0.085}] [expr {$tie_y + 0.085}]
  rect m1 [expr {$tie - 0.15}] [expr {$tie_y - 0.145}] [expr {$tie + 0.15}] [expr {$tie_y + 0.145}] VDD
  drop m1 $tie $tie_y [lindex [dict get $track_of VDD] 0] VDD 0.3
}

# Ring ties: the outer ring through the left P rail, the hole ring through the P rails beside it
proc ring_tie {ring_x rail_x y} {
  rect m1 [expr {min($ring_x, $rail_x) - 0.145}] [expr {$y - 0.115}] [expr {max($ring_x, $rail_x) + 0.145}] [expr {$y + 0.115}] VNW
  rect m1 [expr {$ring_x - 0.145}] [expr {$y - 0.145}] [expr {$ring_x + 0.145}] [expr {$y + 0.145}] VNW
  rect mcon [expr {$ring_x - 0.085}] [expr {$y - 0.085}] [expr {$ring_x + 0.085}] [expr {$y + 0.085}]
}
lassign [dict get $rails left_p] net x1 x2 y
ring_tie [expr {$ox1 - 0.03}] $x1 $y
ring_tie [expr {$hx1 - 0.3}] $x2 $y
lassign [dict get $rails right_p] net x1 x2 y
ring_tie [expr {$hx2 + 0.3}] $x1 $y

# MIM units in one row over the bias group's upper row
set units {}
foreach {top_net bottom_net count} $capacitors {
  for {set i 0} {$i < $count} {incr i} { lappend units [list $top_net $bottom_net] }
}
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
load krebb_core
set cap_pitch 33.0
set bank_width [expr {[llength $units] * $cap_pitch}]
set cap_left [expr {($hx1 + $hx2 - $bank_width) / 2.0 + $cap_pitch / 2.0}]
set index 0
foreach unit $units {
  lassign $unit top_net bottom_net
  set cx [grid [expr {$cap_left + $index * $cap_pitch}]]
  set cy [grid 16.0]
  set plate_y [expr {$cy - 15.2 + 2.0}]
  box position 0 0
  getcell $cap_cell child 0 0 parent ${cx}um ${cy}um
  drop m4 [expr {$cx - 10.0}] $plate_y [lindex [dict get $track_of $top_net] 0] $top_net 1.0
  drop m4 [expr {$cx + 15.67}] $plate_y [lindex [dict get $track_of $bottom_net] 0] $bottom_net 0.48
  incr index
}

# Tracks: each net spans its drops; nout and pout are padded to equal length on the arbiter side
set spans [dict create]
foreach {net xs} $reach {
  dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc span_length {net} {
  global spans
  lassign [dict get $spans $net] x1 x2
  return [expr {$x2 - $x1}]
}
set difference [expr {[span_length nout] - [span_length pout]}]
set padded [expr {$difference > 0 ? "pout" : "nout"}]
lassign [dict get $spans $padded] x1 x2
dict set spans $padded [list $x1 [expr {$x2 + abs($difference)}]]
puts "arbiter inputs: nout [format %.2f [span_length nout]] um, pout [format %.2f [span_length pout]] um"

foreach {net span} $spans {
  lassign $span x1 x2
  lassign [dict get $track_of $net] y width
  rect m3 [expr {$x1 - 0.2}] [expr {$y - $width / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $width / 2.0}] $net
}

# Port labels on the tracks; KREBB_LABEL_NETS=1 labels every net, for debugging the wiring
if {[info exists env(KREBB_LABEL_NETS)]} { set ports [dict keys $spans] }
foreach net $ports {
  lassign [dict get $spans $net] x1 x2
  lassign [dict get $track_of $net] y
  set x [grid [expr {($x1 + $x2) / 2.0}]]
  box values ${x}um [grid $y]um ${x}um [grid $y]um
  label $net FreeSans 0.4 0 0 0 c m3
  port make
}

# Shorts and spacing on the added metal and vias. Pieces of one net may overlap, but must not
# come closer than the spacing rule without touching; vias of one net may only coincide.
set spacing {m1 0.14 m2 0.14 m3 0.3 m4 0.3 via1 0.06 via2 0.12 via3 0.08}
proc covered {layer net x1 y1 x2 y2} {
  global shapes
  foreach shape $shapes {
    lassign $shape other cx1 cy1 cx2 cy2 other_net
    if {$other eq $layer && $other_net eq $net && $cx1 <= $x1 && $cy1 <= $y1 && $cx2 >= $x2 && $cy2 >= $y2} { return 1 }
  }
  return 0
}
set conflicts 0
set count [llength $shapes]
for {set i 0} {$i < $count} {incr i} {
  lassign [lindex $shapes $i] layer ax1 ay1 ax2 ay2 anet aowner
  set space [dict get $spacing $layer]
  for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
    lassign [lindex $shapes $j] other bx1 by1 bx2 by2 bnet bowner
    if {$other ne $layer} continue
    set gap [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
    if {$gap >= $space - 0.0001} continue
    if {$anet eq $bnet} {
      if {[string match via* $layer]} {
        if {$ax1 == $bx1 && $ay1 == $by1} continue
      } elseif {$gap <= 0 || [covered $layer $anet [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]} continue
    }
    puts "conflict on $layer: $anet $aowner ($ax1 $ay1 $ax2 $ay2) and $bnet $bowner ($bx1 $by1 $bx2 $by2)"
    incr conflicts
  }
}

select top cell
set bbox [lmap value [box values] { expr {$value / 200.0} }]
puts "krebb_core: [format %.1f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.1f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um, $conflicts conflicts"
if {$conflicts > 0} { puts stderr "krebb_core: $conflicts wiring conflicts"; exit 1 }
file mkdir build/layout
gds write build/layout/krebb_core.gds
quit -noprompt
