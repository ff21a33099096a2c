# Session killer for the runner's restart tests

# ngspice runs this through its shell command. The script walks up from its parent to the
# ngspice process and kills it, as a crash in the middle of a block would end it. With the
# argument "once" it does so only while no marker file stands in the run folder, and leaves one.

if [ "${1:-}" = once ]; then
  [ -e killed-once ] && exit 0
  : > killed-once
fi

# find the ngspice process above this shell
process=$PPID
while [ "$process" -gt 1 ] && [ "$(cat /proc/$process/comm)" != ngspice ]; do
  process=$(awk '{print $4}' /proc/$process/stat)
done
[ "$process" -gt 1 ] || exit 1
kill -9 "$process"
