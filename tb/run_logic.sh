#!/usr/bin/env bash
# Controller bench run

set -u -o pipefail

folder=${1:-build/tb}
python=${PYTHON:-python3}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}

# Check the tools
for tool in "$iverilog" "$vvp" "$python"; do
    command -v "$tool" >/dev/null 2>&1 || { echo "error: $tool not found"; exit 1; }
done
mkdir -p "$folder"

# Write vectors from the model
echo "writing vectors from the model into $folder/vectors"
"$python" -m model.vectors "$folder/vectors" || { echo "error: the model wrote no vectors"; exit 1; }

# Compile
echo "compiling tb/ctrl_tb.sv"
"$iverilog" -g2012 -o "$folder/ctrl_tb.vvp" tb/ctrl_tb.sv rtl/lamcaldac_ctrl.sv \
    || { echo "error: the controller bench did not compile"; exit 1; }

# Run
echo "running the controller bench"
"$vvp" -n "$folder/ctrl_tb.vvp" +vectors="$folder/vectors" 2>&1 | tee "$folder/ctrl_tb.log"
status=${PIPESTATUS[0]}
echo "$status" > "$folder/ctrl_tb.status"

# Exit non-zero only when the bench could not run or ended without its
# summary, so that failing cases reach the figures rather than a crash
grep -Eq '^[0-9]+ passed, [0-9]+ failed$' "$folder/ctrl_tb.log" \
    || { echo "error: the controller bench printed no summary line"; exit 1; }
grep -Eq '^failures = [0-9]+$' "$folder/ctrl_tb.log" && grep -Eq '^reset_unknowns = [0-9]+$' "$folder/ctrl_tb.log" \
    || { echo "error: the controller bench printed no figures"; exit 1; }
if [ "$status" != 0 ] && ! grep -q 'stopped by its watchdog' "$folder/ctrl_tb.log"; then
    echo "error: vvp exited with status $status"
    exit 1
fi
exit 0
