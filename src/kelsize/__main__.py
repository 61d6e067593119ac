from kelsize.cli import main

raise SystemExit(main())
