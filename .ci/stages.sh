# Stage timing for .ci/run: `stage NAME COMMAND...` runs the command and prints its time.
stage_log=()

stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== stage $name"
    local status=0
    "$@" || status=$?
    local took=$((SECONDS - start))
    stage_log+=("$name $took")
    echo "=== stage $name: ${took} s, exit $status"
    return $status
}

stage_summary() {
    echo "=== stage times (s)"
    local row
    for row in "${stage_log[@]}"; do
        echo "    $row"
    done
}
