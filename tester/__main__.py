import sys
from pathlib import Path

# run as a folder (python3 PATH/tester) from anywhere: the package's parent goes on the path
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tester.readings import main  # noqa: E402

sys.exit(main())
