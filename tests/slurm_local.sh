#!/usr/bin/env bash
# tests/slurm_local.sh -- a one-node Slurm on this machine, for a test or one run only
# (tests/repo-slurm.test; the CI sample run through `bin/usfx run --slurm`).
#
# Usage: tests/slurm_local.sh start DIR    write DIR/slurm.conf and DIR/munge.key, start
#                                          munged, slurmctld and slurmd (their key, socket,
#                                          state, spool, logs and pid files in DIR), wait until
#                                          sinfo shows the node
#                                          idle, and print "SLURM_CONF=DIR/slurm.conf"
#        tests/slurm_local.sh stop DIR     stop the daemons (slurmd, slurmctld, munged) by the
#                                          pids in DIR
#
# The cluster: ClusterName usfxlocal, the controller on localhost, one node (this machine's
# short hostname, at 127.0.0.1) with this machine's CPUs, one partition (usfx, the default),
# no cgroups (proctrack/linuxproc, task/none, no job accounting), the daemons and jobs run
# as the current user, authentication by munge with a key and a socket of its own here
# (a munged started here). Not auth/slurm: its daemons serve tokens on one socket per
# machine (/run/slurm/sack.socket), so a second Slurm on the machine (this file's test
# while a run uses another) takes it over and the first one's commands fail to
# authenticate (seen: "Protocol authentication error").
# The two ports are the first pair from 16817 up with nothing listening on either on
# localhost (a bounded number of pairs). Readiness is a count of tries of sinfo, 0.5 s apart,
# each failing try named on stderr; never a time limit in seconds alone.
# Exit 0 when the node is idle (start) or both daemons are gone (stop); 1 after a line
# naming what failed (start stops what it started then).
set -u
cmd=${1:-}
dir=${2:-}
if [ -z "$cmd" ] || [ -z "$dir" ]; then
    echo "slurm_local: usage: slurm_local.sh start|stop DIR" >&2; exit 1
fi
dir=$(mkdir -p "$dir" && cd "$dir" && pwd) || { echo "slurm_local: cannot make $2" >&2; exit 1; }
export SLURM_CONF=$dir/slurm.conf
tries=${SLURM_LOCAL_TRIES:-60}

# stop_daemons -- end slurmd, slurmctld and munged by their pid files (TERM, then KILL after a count
# of 0.1 s waits); each pid file is taken away.
stop_daemons() {
    local f p i
    for f in "$dir/slurmd.pid" "$dir/slurmctld.pid" "$dir/munged.pid"; do
        [ -s "$f" ] || continue
        p=$(cat "$f")
        case "$p" in ''|*[!0-9]*) rm -f "$f"; continue ;; esac
        kill -TERM "$p" 2>/dev/null
        for i in $(seq 50); do kill -0 "$p" 2>/dev/null || break; sleep 0.1; done
        kill -0 "$p" 2>/dev/null && kill -KILL "$p" 2>/dev/null
        rm -f "$f"
    done
    # The sockets' folder under /tmp, where DIR's path was too long for a socket's name.
    if [ -s "$dir/short.dir" ]; then rm -rf "$(cat "$dir/short.dir")"; rm -f "$dir/short.dir"; fi
}

# port_free -- whether nothing listens on localhost at port $1 (bash's /dev/tcp).
port_free() { ! (exec 3<>"/dev/tcp/127.0.0.1/$1") 2>/dev/null; }

case "$cmd" in
stop)
    stop_daemons
    exit 0 ;;
start) ;;
*) echo "slurm_local: unknown command $cmd (start or stop)" >&2; exit 1 ;;
esac

for exe in slurmctld slurmd sinfo sbatch munged mungekey; do
    command -v "$exe" >/dev/null 2>&1 || { echo "slurm_local: $exe not on PATH (Debian package slurm-wlm)" >&2; exit 1; }
done
stop_daemons
# The folder of the sockets (munge's, and slurmd's spool, where each job step has one): DIR,
# or a folder of its own under /tmp where DIR's path is too long for a socket's name (108
# bytes on Linux; a step's socket adds about 40 to the spool's path).
short=$dir
if [ ${#dir} -gt 60 ]; then
    short=$(mktemp -d /tmp/usfx-slurm.XXXXXX) || { echo "slurm_local: cannot make a folder for the sockets" >&2; exit 1; }
    echo "$short" > "$dir/short.dir"
fi
sock=$short/munge.socket
spool=$short/spool
port=""
for base in $(seq 16817 2 16877); do
    if port_free "$base" && port_free $((base + 1)); then port=$base; break; fi
done
[ -n "$port" ] || { echo "slurm_local: no free pair of ports from 16817 to 16878 on localhost" >&2; exit 1; }
node=$(hostname -s)
user=$(id -un)
cpus=$(nproc --all)
mkdir -p "$dir/state" "$spool"
rm -rf "$dir/state/"* "$spool/"*
cat > "$dir/slurm.conf" <<EOF
# A one-node Slurm for Usfx's tests (tests/slurm_local.sh).
ClusterName=usfxlocal
SlurmctldHost=localhost(127.0.0.1)
SlurmctldPort=$port
SlurmdPort=$((port + 1))
SlurmUser=$user
SlurmdUser=$user
AuthType=auth/munge
CredType=cred/munge
AuthInfo=socket=$sock
StateSaveLocation=$dir/state
SlurmdSpoolDir=$spool
SlurmctldPidFile=$dir/slurmctld.pid
SlurmdPidFile=$dir/slurmd.pid
SlurmctldLogFile=$dir/slurmctld.log
SlurmdLogFile=$dir/slurmd.log
ProctrackType=proctrack/linuxproc
TaskPlugin=task/none
JobAcctGatherType=jobacct_gather/none
AccountingStorageType=accounting_storage/none
SelectType=select/cons_tres
SelectTypeParameters=CR_CPU
SchedulerType=sched/backfill
ReturnToService=2
# sbatch --wait polls at 2 s and makes the wait four times longer only while it is under
# MinJobAge/2: at 4 it stays at 2 s.
MinJobAge=4
MpiDefault=none
SwitchType=switch/none
NodeName=$node NodeAddr=127.0.0.1 CPUs=$cpus State=UNKNOWN
PartitionName=usfx Nodes=$node Default=YES MaxTime=INFINITE State=UP
EOF
# No cgroups: the node's processes are tracked by their parents (proctrack/linuxproc).
echo CgroupPlugin=disabled > "$dir/cgroup.conf"
# munge's key, readable by its user alone, and its daemon on a socket of its own.
rm -f "$dir/munge.key" "$sock"
mungekey --create --keyfile="$dir/munge.key" ||
    { echo "slurm_local: mungekey could not write $dir/munge.key" >&2; exit 1; }
munged --socket="$sock" --key-file="$dir/munge.key" --pid-file="$dir/munged.pid" \
    --log-file="$dir/munged.log" --seed-file="$dir/munged.seed" --force </dev/null >"$dir/munged.out" 2>&1 ||
    { echo "slurm_local: munged did not start: $(tail -n 1 "$dir/munged.log" 2>/dev/null)" >&2; stop_daemons; exit 1; }

slurmctld -i -f "$dir/slurm.conf" </dev/null >"$dir/slurmctld.out" 2>&1 ||
    { echo "slurm_local: slurmctld did not start: $(tail -n 1 "$dir/slurmctld.log" 2>/dev/null)" >&2; stop_daemons; exit 1; }
slurmd -N "$node" -f "$dir/slurm.conf" </dev/null >"$dir/slurmd.out" 2>&1 ||
    { echo "slurm_local: slurmd did not start: $(tail -n 1 "$dir/slurmd.log" 2>/dev/null)" >&2; stop_daemons; exit 1; }
for i in $(seq "$tries"); do
    state=$(sinfo -h -N -n "$node" -o %t 2>&1)
    case "$state" in
        idle) echo "SLURM_CONF=$dir/slurm.conf"; exit 0 ;;
    esac
    echo "slurm_local: try $i of $tries: sinfo says \"$(echo "$state" | tr '\n' ' ')\"" >&2
    sleep 0.5
done
echo "slurm_local: the node $node is not idle after $tries tries of sinfo (logs in $dir)" >&2
stop_daemons
exit 1
