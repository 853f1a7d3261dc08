* Read-access measurement
* The control section of the access benches, after their run and the includes of
* their timed cycles (access_cycles, access_edges), the storage nodes and the probes.
let last = length(time) - 1
let vsup = v(vdd)[last]
let half = vsup / 2

* Measure the cycle from CLK's first rise
let tcyc = -1
meas tran tcyc when v(clk)=$&half rise=1 > /dev/null
if tcyc le 0
  echo "error: no CLK rise found"
  quit 1
end
let quarter = vsup / 4
let nbad = 0
let nedge = 0

* Find every storage node
let found = 0
foreach node $storage_nodes
  let s = -1e9
  let s = v($node)[last]
  if s gt -1e8
    let found = found + 1
  end
end
echo "storage nodes found: $&found of 128"
if found lt 128
  echo "error: storage nodes missing from the netlist"
  let nbad = nbad + 1
end

* Read the receiver copy's trip
let trip = v(tripn)[last]
let trip0 = v(tripn)[0]
if (trip lt 0.1 * vsup) or (trip gt 0.9 * vsup) or (abs(trip - trip0) gt 1e-3)
  echo "error: the receiver copy is not at a steady trip point"
  let nbad = nbad + 1
  let trip = half
end
let trip_mv = 1000 * trip
echo "trip_mv = $&trip_mv"

* Copy the probed nodes to names that the loops can build

* Measure every bit of every address change
let worst = 0
set worst_case = "none"
foreach p a b
  foreach k $access_cycles
    * Set the window, to 1.5 ns before the next change
    let t0 = $k * tcyc + 1e-9
    let tb = t0 - 0.2e-9
    let ta = t0 + tcyc - 1.5e-9
    * Find the old and new word, the first pin and the last line
    let wold = 0
    let wnew = 0
    let tpin = 1
    let tline = 0
    foreach i 0 1 2 3
      let vo = -1
      let vn = -1
      meas tran vo find v(ra{$p}{$i}) at=$&tb > /dev/null
      meas tran vn find v(ra{$p}{$i}) at=$&ta > /dev/null
      if (vo lt -0.5) or (vn lt -0.5)
        echo "error: port $p cycle $k pin $i not sampled"
        let nbad = nbad + 1
      end
      let bo = vo gt half
      let bn = vn gt half
      let wold = wold + bo * 2^$i
      let wnew = wnew + bn * 2^$i
      if bo ne bn
        let tp = -1
        meas tran tp when v(ra{$p}{$i})=$&half cross=1 from=$&tb to=$&ta > /dev/null
        if tp le 0
          echo "error: port $p cycle $k pin $i crossing not found"
          let nbad = nbad + 1
        end
        let tpin = min(tpin, tp)
        * Time the rise of the bit's new line
        if bn
          set ln = address_{$p}t{$i}
        else
          set ln = address_{$p}c{$i}
        end
        let tl = -1
        meas tran tl when $ln=$&half rise=last from=$&tb to=$&ta > /dev/null
        if tl le 0
          echo "error: port $p cycle $k line $ln did not rise"
          let nbad = nbad + 1
        end
        let tline = max(tline, tl)
      end
    end
    set wo = "$&wold"
    set wn = "$&wnew"
    if wold eq wnew
      echo "error: port $p cycle $k: the address did not change"
      let nbad = nbad + 1
    end
    * Time the new word's NAND4 and wordline
    let tnand = -1
    meas tran tnand when nand_{$p}{$wn}=$&half fall=last from=$&tb to=$&ta > /dev/null
    let trwl = -1
    meas tran trwl when wordline_{$p}{$wn}=$&half rise=last from=$&tb to=$&ta > /dev/null
    if (tnand le 0) or (trwl le 0)
      echo "error: port $p cycle $k word $wn: the wordline did not rise"
      let nbad = nbad + 1
    end
    foreach j 0 1 2 3 4 5 6 7
      * Check the old and new stored bits
      let so = half
      let sn = half
      meas tran so find stored_{$wo}_{$j} at=$&tb > /dev/null
      meas tran sn find stored_{$wn}_{$j} at=$&ta > /dev/null
      if (abs(so - half) lt quarter) or (abs(sn - half) lt quarter)
        echo "error: port $p cycle $k bit $j: a storage node is within VDD/4 of mid-rail"
        let nbad = nbad + 1
      end
      if (so gt half) eq (sn gt half)
        echo "error: port $p cycle $k bit $j: not a read after the opposite"
        let nbad = nbad + 1
      end
      * Set the edge directions, OUT = !S
      if sn gt half
        set odir = fall
        set rdir = rise
        set what = "read 1 after 0"
      else
        set odir = rise
        set rdir = fall
        set what = "read 0 after 1"
      end
      * Check OUT holds the old, then the new value
      let ob = -1
      let oa = -1
      meas tran ob find out_{$p}{$j} at=$&tb > /dev/null
      meas tran oa find out_{$p}{$j} at=$&ta > /dev/null
      if (ob lt -0.5) or (oa lt -0.5)
        echo "error: port $p cycle $k bit $j: OUT not sampled"
        let nbad = nbad + 1
      end
      if ((ob gt half) ne (so lt half)) or ((oa gt half) ne (sn lt half))
        echo "error: port $p cycle $k bit $j: OUT does not hold the old read before the change or the new read after it"
        let nbad = nbad + 1
      end
      * Time OUT and the read line at their last crossings
      let tout = -1
      let tout1 = -1
      let trbl = -1
      meas tran tout when out_{$p}{$j}=$&half $odir=last from=$&tb to=$&ta > /dev/null
      meas tran tout1 when out_{$p}{$j}=$&half $odir=1 from=$&tb to=$&ta > /dev/null
      meas tran trbl when readline_{$p}{$j}=$&trip $rdir=last from=$&tb to=$&ta > /dev/null
      if (tout le 0) or (tout1 le 0) or (trbl le 0)
        echo "error: port $p cycle $k bit $j: OUT or the read line did not cross"
        let nbad = nbad + 1
      end
      if tout1 lt tout
        echo "note: port $p cycle $k bit $j: OUT crossed more than once (a glitch); the last crossing is used"
      end
      let acc = 1e9 * (tout - tpin)
      let nedge = nedge + 1
      let a_line = 1e9 * (tline - tpin)
      let a_nand = 1e9 * (tnand - tpin)
      let a_rwl = 1e9 * (trwl - tpin)
      let a_rbl = 1e9 * (trbl - tpin)
      echo "edge port $p cycle $k word $wo to $wn bit $j $what: line $&a_line nand $&a_nand rwl $&a_rwl rbl $&a_rbl out $&acc ns"
      if acc gt worst
        let worst = acc
        let w_line = a_line
        let w_nand = a_nand
        let w_rwl = a_rwl
        let w_rbl = a_rbl
        set worst_case = "port $p cycle $k word $wo to $wn bit $j $what"
      end
    end
  end
end

* Print the worst edge, unless a check failed
echo "edges measured: $&nedge; worst: $worst_case"
if nedge ne access_edges
  echo "error: $&nedge edges measured, $&access_edges expected"
  let nbad = nbad + 1
end
if nbad gt 0
  echo "error: $&nbad checks failed; read_access_ns is not printed"
  quit 1
end
echo "acc_line_ns = $&w_line"
echo "acc_nand_ns = $&w_nand"
echo "acc_rwl_ns = $&w_rwl"
echo "acc_rbl_ns = $&w_rbl"
echo "read_access_ns = $&worst"
