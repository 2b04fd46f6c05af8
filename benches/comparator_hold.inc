* ---------------------------------------------------------------------------
* comparator_hold.inc
* Auto-zero switch level that holds the preamp gates
* ---------------------------------------------------------------------------

* Control-block part of a deck that holds the comparator xcmp with its
* auto-zero gate source vaz, and is inlined by the model's command benches.

* The auto-zero switches are the only DC path to the preamp gates. They are
* closed first to find the balance level. az_h is then lowered from 0.7 V
* above it, in 0.1 V steps and in 25 mV steps once the gain at 1 kHz passes a
* fifth of that at 100 kHz, until it is within 5 %. The auto-zero loop corner
* is then below about 300 Hz and each switch gives of the order of 1e-11 S.
* A weaker switch sinks under the solver's tolerances, and the gates settle
* wherever the iteration stops instead of at their drains.
op
let gate = v(xcmp.g1)
set gate = $&gate
set offset = 0.7
set step = 0.1
set tries = 0
set held = 0
repeat 30
  let level = $gate + $offset
  alter vaz dc = level
  ac dec 1 1k 100k
  let tried = $tries + 1
  set tries = $&tried
  let flat = abs(v(xcmp.d1)[0]) / abs(v(xcmp.d1)[2])
  if flat > 0.95
    set held = 1
    break
  end
  if flat > 0.2
    set step = 0.025
  end
  let next = $offset - $step
  set offset = $&next
end

* The strongest level that still holds lies within the last step. Four
* halvings of it take the switch no weaker than needed, because a weaker
* switch leaves the gates further from their drains. The halving is kept
* out of if blocks, and each value is kept as a variable, because every
* ac run opens a plot that holds none of the vectors before it.
let upper = $offset + $step
set upper = $&upper
repeat 4
  let middle = ($offset + $upper) / 2
  set middle = $&middle
  let level = $gate + $middle
  alter vaz dc = level
  ac dec 1 1k 100k
  let holds = abs(v(xcmp.d1)[0]) / abs(v(xcmp.d1)[2]) gt 0.95
  let lower = holds * $middle + (1 - holds) * $offset
  let higher = holds * $upper + (1 - holds) * $middle
  set offset = $&lower
  set upper = $&higher
end
let level = $gate + $offset
alter vaz dc = level
ac dec 1 1k 100k
let flat = abs(v(xcmp.d1)[0]) / abs(v(xcmp.d1)[2])
echo az_h $offset V above the gate level after $tries steps with gain at 1 kHz over 100 kHz $&flat
if $held = 0
  echo Error: no az_h level holds the comparator gates at balance
end
if $tries = 1
  echo Error: az_h search started below the hold level
end
