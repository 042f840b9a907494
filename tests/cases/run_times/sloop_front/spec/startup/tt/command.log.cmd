cd /work/sloop-front && bash -e -o pipefail -c 'python3 benches/startup.py'
