cd /project && bash -e -o pipefail -c 'python3 scripts/command_bench.py sine --samples 8 --cycles 3 --start 15e-9'
