import sys

from . import bench, sweep

if sys.argv[1:2] == ["sweep"]:
    sys.exit(sweep.main(sys.argv[2:]))
sys.exit(bench.main())
