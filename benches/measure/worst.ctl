*ng_script
* signed value of largest magnitude in vector values, into worst
let worst = values[0]
let k = 1
while k < length(values)
  if abs(values[k]) > abs(worst)
    let worst = values[k]
  end
  let k = k + 1
end
