# ---------------------------------------------------------------------------
# simulate.sh          ngspice run and log check shared by benches
# ---------------------------------------------------------------------------
# simulate DECK [WAVES]: runs DECK.sp in the current folder into DECK.log,
# with its CPU seconds in DECK.cpu, and ends the bench on any fault in the
# log or an empty waveform file. ngspice can exit 0 after an aborted run, so
# the log is always read.
#
# A bench's Newton tolerances are the one line `tolerances=...` near its top
# (empty for ngspice's defaults). SIGNOFF_TOLERANCES replaces it for a
# tolerance study (bench/run.sh loop tt tolerances=reltol=2e-3,vntol=1e-5),
# with "default" for ngspice's defaults.

# ---------------------------------------------------------------------------
# Shared slots
# ---------------------------------------------------------------------------
# Every ngspice of every bench on the machine takes one of as many slots as
# there are cores, so that no two runs share a core. A waiting run takes
# the next free slot in order of SIMULATE_PRIORITY, the CPU seconds of its
# bench's longest chain of runs (signoff/kinphase.toml, bench/loop.sh), and
# then of arrival. A slot is a lock on a file, which the kernel drops
# when the run ends or is killed. A ticket whose process has gone is
# removed by the next waiter.

# nproc --all, because signoff sets OMP_NUM_THREADS=1 for its benches, and
# plain nproc then counts one core.
slot_root=${KINPHASE_SLOTS:-/tmp/kinphase-slots-$(id -u)}
slot_count=${KINPHASE_SLOT_COUNT:-$(nproc --all)}

# slot_take: waits for a slot and holds it on the descriptor slot_fd
slot_take() {
    local priority=${SIMULATE_PRIORITY:-0} ticket entry head i
    [[ $priority =~ ^[0-9]+$ ]] && (( priority < 1000000 )) ||
        { echo "simulate.sh: SIMULATE_PRIORITY '$priority' is not a whole number of seconds under 1e6" >&2; return 1; }
    mkdir -p "$slot_root/queue"
    printf -v ticket '%s/queue/%06d.%s.%d' "$slot_root" $((999999 - priority)) "$(date +%s%N)" "$BASHPID"
    : > "$ticket"
    while :; do
        head=""
        for entry in $(LC_ALL=C ls "$slot_root/queue"); do
            if kill -0 "${entry##*.}" 2> /dev/null; then
                head=$slot_root/queue/$entry
                break
            fi
            rm -f "$slot_root/queue/$entry"
        done
        if [ "$head" = "$ticket" ]; then
            for ((i = 0; i < slot_count; i++)); do
                exec {slot_fd}> "$slot_root/slot.$i"
                if flock -n "$slot_fd"; then
                    rm -f "$ticket"
                    return 0
                fi
                exec {slot_fd}>&-
            done
        fi
        sleep 1
    done
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

simulate() {
    local deck=$1 waves=${2:-} bench options status=0
    bench=$(basename "$0")
    options=${SIGNOFF_TOLERANCES-${tolerances:-}}
    [ "$options" != default ] || options=""
    options=${options//,/ }
    if [ -n "$options" ]; then
        sed -i "1a .options $options" "$deck.sp"
    fi
    slot_take || exit 1
    TIMEFORMAT=%U
    { time ngspice -b "$deck.sp" > "$deck.log" 2>&1 ; } 2> "$deck.cpu" || status=$?
    exec {slot_fd}>&-
    (( status == 0 )) || { echo "$bench: ngspice failed on $deck, see $PWD/$deck.log" >&2; exit 1; }
    if grep -qiE 'error|abort|too small|failed!' "$deck.log"; then
        echo "$bench: ngspice reported a fault in $deck, see $PWD/$deck.log" >&2
        exit 1
    fi
    if [ -n "$waves" ] && [ ! -s "$waves" ]; then
        echo "$bench: $deck wrote no waveform" >&2
        exit 1
    fi
}
