cd /project && bash -e -o pipefail -c 'python3 scripts/command_bench.py ramp --samples 4 --start 15e-9'
