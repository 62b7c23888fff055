# Processor time of a bench script

# Print the script's own and its children's user and system time. times must run in
# the script's shell, since a subshell starts its count at zero.
processor_time_report() {
    local record
    record=$(mktemp)
    times > "$record"
    awk -v name="$1" '
        function seconds(text,   parts) {
            split(text, parts, "m"); sub("s", "", parts[2]); return parts[1] * 60 + parts[2]
        }
        NR == 1 { itself = seconds($1) + seconds($2) }
        NR == 2 { tools = seconds($1) + seconds($2) }
        END { printf "%s: processor time: %.3f min in its tools, %.3f min in the script itself\n", name, tools / 60, itself / 60 }
    ' "$record" >&2
    rm -f "$record"
}

# Report it when the script exits, however it exits
processor_time_on_exit() {
    trap "processor_time_report $1" EXIT
}
