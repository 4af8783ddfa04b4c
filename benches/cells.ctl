* storage nodes X0 and X2 by stored level and bank, the parity column 0 in every checkerboard word
set cells_high = ( )
set cells_low = ( )
set cells_high0 = ( )
set cells_low0 = ( )
set cells_high1 = ( )
set cells_low1 = ( )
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
      if element > 0
        set cells_high1 = ( $cells_high1 {$cell}_x0 {$cell}_x2 )
      else
        set cells_high0 = ( $cells_high0 {$cell}_x0 {$cell}_x2 )
      end
    else
      set cells_low = ( $cells_low {$cell}_x0 {$cell}_x2 )
      if element > 0
        set cells_low1 = ( $cells_low1 {$cell}_x0 {$cell}_x2 )
      else
        set cells_low0 = ( $cells_low0 {$cell}_x0 {$cell}_x2 )
      end
    end
    let bit = bit + 1
  end
  let word = word + 1
end
