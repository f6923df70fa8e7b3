# ---------------------------------------------------------------------------
# simulate.sh          ngspice run and log check shared by benches
# ---------------------------------------------------------------------------
# simulate DECK [WAVES]: runs DECK.sp in the current folder into DECK.log,
# with its CPU seconds in DECK.cpu, and ends the bench on any fault in the
# log or an empty waveform file. ngspice can exit 0 after an aborted run, so
# the log is always read.

simulate() {
    local deck=$1 waves=${2:-} bench
    bench=$(basename "$0")
    TIMEFORMAT=%U
    { time ngspice -b "$deck.sp" > "$deck.log" 2>&1 ; } 2> "$deck.cpu" ||
        { echo "$bench: ngspice failed on $deck, see $PWD/$deck.log" >&2; exit 1; }
    if grep -qiE 'error|abort|too small|failed!' "$deck.log"; then
        echo "$bench: ngspice reported a fault in $deck, see $PWD/$deck.log" >&2
        exit 1
    fi
    if [ -n "$waves" ] && [ ! -s "$waves" ]; then
        echo "$bench: $deck wrote no waveform" >&2
        exit 1
    fi
}
