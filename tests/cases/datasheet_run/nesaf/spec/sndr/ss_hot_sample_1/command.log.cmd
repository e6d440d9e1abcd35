cd /project && bash -e -o pipefail -c 'python3 scripts/command_bench.py sndr --samples 64 --cycles 31 --peak 0.49'
