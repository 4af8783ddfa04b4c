* storage nodes X0 and X2 by stored level, the parity column 0 in every checkerboard word
set cells_high = ( )
set cells_low = ( )
let word = 0
while word < 16
  let bit = 0
  while bit < $columns
    let stored = (((word + bit) % 2) * (bit lt 16)) ne $complement
    let element = floor(word / 8)
    let slot = word % 8
    set cell = "xdut.xarr.xcol{$&bit}.xe{$&element}.xc{$&slot}"
    if stored
      set cells_high = ( $cells_high {$cell}_x0 {$cell}_x2 )
    else
      set cells_low = ( $cells_low {$cell}_x0 {$cell}_x2 )
    end
    let bit = bit + 1
  end
  let word = word + 1
end
