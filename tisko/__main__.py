from tisko.cli import main

raise SystemExit(main())
