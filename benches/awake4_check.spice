* operating-point check of the four-channel .ac and .noise decks, inside .control before the analysis
* A small-signal figure means nothing about an operating point where an output sits outside its
* swing, so every OUT must lie between 0.1 V and 50 mV below VDDA. The deck sets bench to its name.
op
let supply = v(vdda)
foreach channel 0 1 2 3
  let level = v(out$channel)
  if level lt 0.1 or level gt supply - 0.05
    let level_mv = level*1e3
    echo "$bench: OUT$channel sits at $&level_mv mV at the operating point, outside its swing, so no figure is printed"
    quit 1
  end
end
