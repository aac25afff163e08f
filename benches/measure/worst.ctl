*ng_script
* signed value of largest magnitude in vector values, into worst, and its index, into
* worst_index; the first of equal magnitudes is taken
let worst = values[0]
let worst_index = 0
let k = 1
while k < length(values)
  if abs(values[k]) > abs(worst)
    let worst = values[k]
    let worst_index = k
  end
  let k = k + 1
end
