"""Busy child for the bench timer's test"""
import subprocess
import sys

# burn CPU in a grandchild, then exit with the code asked for
subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
sys.exit(int(sys.argv[1]))
