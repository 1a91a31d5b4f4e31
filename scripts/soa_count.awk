# Count the kit cards' safe-operating-area warnings by kind, card and block, and pass every other line

/has exceeded/ {
    if ($1 != "OSDI(debug)" || $4 !~ /^V[a-z]+=-?[0-9.]+([eE][-+]?[0-9]+)?$/ || $NF !~ /_max=/) {
        print "unreadable warning: " $0 > "/dev/stderr"
        unreadable = 1
        exit 1
    }
    count_path = $2
    sub(/:$/, "", count_path)
    parts = split(count_path, level, ".")
    card = level[parts]
    sub(/^n/, "", card)
    block = parts > 4 ? level[3] : level[2]
    split($4, reading, "=")
    kind = reading[1]
    value = reading[2] < 0 ? -reading[2] : reading[2]
    key = kind " " card " " block
    warnings[key]++
    if (!((key, count_path) in seen)) {
        seen[key, count_path] = 1
        devices[key]++
    }
    if (value > largest[key]) {
        largest[key] = value
        limit[key] = $NF
    }
    next
}
{ print }
END {
    if (unreadable) {
        exit 1
    }
    for (key in warnings) {
        split(key, field, " ")
        printf "soa %s %s %s: %d warnings on %d devices, largest %.4g V against %s\n", field[1], field[2], field[3], warnings[key], devices[key], largest[key], limit[key]
    }
}
