// What the commands share: the job count and the command line that a page names

/// ngspice runs at once: the number given, or one a core.
pub fn jobs(given: Option<usize>) -> usize {
    given.unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1))
}

/// The command line as a page quotes it, from `varcx` on.
pub fn command_line() -> String {
    let mut arguments: Vec<String> = std::env::args().skip(1).collect();
    arguments.insert(0, "varcx".into());
    arguments.join(" ")
}
