import sys

from tester.readings import main

sys.exit(main())
